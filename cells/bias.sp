.subckt bias IREF VB VREF VREF_DRIVE VREF_SENSE VDD VSS

* VB
* IREF is multiplied by twenty before it sets VB, so the diode that holds M8's
* gate runs at 200 uA and recovers from M8's gate-drain kick within a few ns.
xmi IREF IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1          ; takes IREF from the pin
xmi_copy nref IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xni nref nref VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xni_twenty VB nref VSS VSS sg13_hv_nmos w=80u l=2u ng=20
xmb VB VB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=20          ; twenty bias units, M8 is 100 of these
xcb VB VDD cap_cmim w=32u l=32u                            ; 1.5 pF
xwb VB VSS cparasitic c=20f

* VREF REFERENCE
xmr ls IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1   ; unit copy of IREF, 10 uA
xml ls ls ref VSS sg13_hv_nmos w=20u l=1u ng=2      ; level shift, a third of xmf at its density
xrref ref VSS VSS rppd w=2u l=457u b=0              ; 59.4 kOhm, centres VREF at 0.6 V at tt
xcls ls VSS cap_cmim w=82u l=82u                    ; 10 pF, filters R_REF, xmr and xml near 240 kHz

* FOLLOWER
* The resistor and capacitor on the drive node give the loop its DC gain and
* make the node resistive above 0.4 MHz, so the loop transconductance holds
* VREF below 150 Ohm up to where the decoupling takes over.
xmp VREF_DRIVE VB VDD VDD sg13_hv_pmos w=6u l=0.5u ng=3     ; three units, 30 uA
xmf VREF_DRIVE ls VREF VSS sg13_hv_nmos w=60u l=1u ng=6     ; weak inversion for gm, 0.26 V of VDS left at 40 uA
xms VREF VREF_SENSE VSS VSS sg13_hv_nmos w=8u l=1.5u ng=2   ; sinks 70 to 280 uA, VGS keeps xmf saturated
xcz VREF_DRIVE zero cap_cmim w=52u l=52u                    ; 4 pF
xrz zero VSS VSS rppd w=1u l=432u b=0                       ; 110 kOhm
xwa VREF_DRIVE VSS cparasitic c=10f

* VREF DECOUPLING
* Most of the decoupling is damped by 100 Ohm. Its zero cancels the drive
* node's pole, so the phase margin holds from 40 to 250 uA.
xcv VREF VSS cap_cmim w=58u l=58u                   ; 5 pF direct, low impedance at 1 GHz
xcd1 VREF damp cap_cmim w=82u l=82u
xcd2 VREF damp cap_cmim w=82u l=82u
xcd3 VREF damp cap_cmim w=82u l=82u
xcd4 VREF damp cap_cmim w=82u l=82u
xrv damp VSS VSS rppd w=10u l=3.6u b=0              ; 100 Ohm
xwr VREF VSS cparasitic c=20f

.ends bias
