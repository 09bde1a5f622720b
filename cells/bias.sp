.subckt bias IREF VB VREF VREF_DRIVE VREF_SENSE VDD VSS

* VB
* IREF is multiplied by twenty before it sets VB, so the diode that holds M8's
* gate runs at 200 uA and recovers from M8's gate-drain kick within a few ns.
xmi IREF IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2          ; takes IREF from the pin
xmi_copy nref IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xni nref nref VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xcn nref VSS cap_cmim w=36.8u l=36.8u                     ; 2 pF, keeps the IREF diode's lag on VDD out of VB above 8 MHz
xni_twenty VB nref VSS VSS sg13_hv_nmos w=80u l=2u ng=20
xmb VB VB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=20          ; twenty bias units, M8 is 100 of these
xcb VB VDD cap_cmim w=32u l=32u                            ; 1.5 pF, with the diode keeps M8's kick out of the step tail after 30 ns

* VREF REFERENCE
* R_REF is ten equal segments of the conveyors' RS width, with a dummy at
* each end in the layout.
xmr ls IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2   ; unit copy of IREF, 10 uA
xml ls ls ref VSS sg13_hv_nmos w=20u l=1u ng=2      ; level shift, a third of xmf at its density
xrref1 ref ref1 VSS rppd w=2u l=45.5u b=0           ; 59.4 kOhm in all, VREF at 0.6 V at tt
xrref2 ref1 ref2 VSS rppd w=2u l=45.5u b=0
xrref3 ref2 ref3 VSS rppd w=2u l=45.5u b=0
xrref4 ref3 ref4 VSS rppd w=2u l=45.5u b=0
xrref5 ref4 ref5 VSS rppd w=2u l=45.5u b=0
xrref6 ref5 ref6 VSS rppd w=2u l=45.5u b=0
xrref7 ref6 ref7 VSS rppd w=2u l=45.5u b=0
xrref8 ref7 ref8 VSS rppd w=2u l=45.5u b=0
xrref9 ref8 ref9 VSS rppd w=2u l=45.5u b=0
xrref10 ref9 VSS VSS rppd w=2u l=45.5u b=0
xcls ls VSS cap_cmim w=26u l=26u                    ; 1 pF, VREF noise 3 nA at the input; 2.5 pF costs 5 deg of margin

* FOLLOWER
* The resistor and capacitor on the drive node give the loop its DC gain and
* make the node resistive above 0.7 MHz, so the loop transconductance holds
* VREF down up to where the decoupling takes over. Above that every fF on
* the drive node or on zero costs margin.
xmp VREF_DRIVE VB VDD VDD sg13_hv_pmos w=6u l=0.5u ng=3     ; three units, 30 uA
xmf VREF_DRIVE ls VREF VSS sg13_hv_nmos w=60u l=1u ng=6     ; weak inversion for gm, 0.26 V of VDS left at 40 uA
xms VREF VREF_SENSE VSS VSS sg13_hv_nmos w=8u l=1.5u ng=2   ; sinks 70 to 280 uA, VGS keeps xmf saturated
xcz VREF_DRIVE zero cap_cmim w=37u l=37u                    ; 2 pF, half of it costs 1 deg, 4 pF loses 2 deg to its plate
xrz1 zero zero1 VSS rppd w=0.5u l=23.2u b=0                 ; 110 kOhm, narrow for a small body capacitance
xrz2 zero1 zero2 VSS rppd w=0.5u l=23.2u b=0
xrz3 zero2 zero3 VSS rppd w=0.5u l=23.2u b=0
xrz4 zero3 zero4 VSS rppd w=0.5u l=23.2u b=0
xrz5 zero4 zero5 VSS rppd w=0.5u l=23.2u b=0
xrz6 zero5 zero6 VSS rppd w=0.5u l=23.2u b=0
xrz7 zero6 zero7 VSS rppd w=0.5u l=23.2u b=0
xrz8 zero7 zero8 VSS rppd w=0.5u l=23.2u b=0
xrz9 zero8 VSS VSS rppd w=0.5u l=23.2u b=0

* VREF DECOUPLING
* Most of the decoupling is damped by 100 Ohm. Its zero cancels the drive
* node's pole, so the phase margin holds from 40 to 250 uA. Every plate
* stays below the kit's largest MIM device (MIM.g, 5625 um2).
xcv VREF VSS cap_cmim w=58u l=58u                   ; 5 pF direct, below 35 Ohm at 1 GHz
xcd1 VREF damp cap_cmim w=58u l=58u                 ; 40 pF in eight plates, 30 pF adds 0.1% to the overshoot
xcd2 VREF damp cap_cmim w=58u l=58u
xcd3 VREF damp cap_cmim w=58u l=58u
xcd4 VREF damp cap_cmim w=58u l=58u
xcd5 VREF damp cap_cmim w=58u l=58u
xcd6 VREF damp cap_cmim w=58u l=58u
xcd7 VREF damp cap_cmim w=58u l=58u
xcd8 VREF damp cap_cmim w=58u l=58u
xrv damp VSS VSS rppd w=10u l=3.6u b=0              ; 100 Ohm

.ends bias
