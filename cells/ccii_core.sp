.subckt ccii_core PD VREF VC VB IN RANGE G_DRIVE_MAIN G_SENSE_MAIN
+ G_DRIVE_REPLICA G_SENSE_REPLICA VDD VSS

* CONVEYORS
xmain PD VREF IN D_MAIN G_DRIVE_MAIN G_SENSE_MAIN RANGE VB VDD VSS ccii
xreplica XR VREF OUT_R D_REPLICA G_DRIVE_REPLICA G_SENSE_REPLICA RANGE VB VDD VSS ccii

* The replica's X carries the photodiode's 500 fF, so that VREF noise and
* steps reach IN alike from both conveyors.
xc_match XR VSS cap_cmim w=18.3u l=18.3u

* FLIP MIRROR
* M6 and M7 are long because their offset shifts the dark output by a
* different share at 20 and 100 uA. Longer still slows OUT_R and leaves a
* tail behind each edge.
xm6c OUT_R VC J VSS sg13_hv_nmos w=64u l=0.5u ng=4
xm6 J OUT_R VSS VSS sg13_hv_nmos w=36u l=3u ng=4
xm7 K OUT_R VSS VSS sg13_hv_nmos w=36u l=3u ng=4
xm7c IN VC K VSS sg13_hv_nmos w=64u l=0.5u ng=4

* CASCODE BIAS
* VC must follow I_S, because M6c leaves saturation at 20 uA for any VC that
* still serves M7c at 100 uA. A quarter of the replica's current runs through
* a unit of M6c on a weakened unit of M6 whose gate sits at VC, so J rests a
* fixed share above M6's overdrive at either current.
xm5v VC D_REPLICA VDD VDD sg13_hv_pmos w=5u l=1u ng=1
xmvc VC VC VCS VSS sg13_hv_nmos w=16u l=0.5u ng=1
xmvb VCS VC VSS VSS sg13_hv_nmos w=6u l=7.5u ng=1
xcvc VC VSS cap_cmim w=30u l=30u          ; 1.35 pF, holds VC against IN's kick through M7c

.ends ccii_core
