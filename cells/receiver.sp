* RECEIVER WITH OPEN LOOPS
.subckt receiver_open PD OUT RANGE RANGE_ON IREF
+ G_DRIVE_MAIN G_SENSE_MAIN G_DRIVE_REPLICA G_SENSE_REPLICA
+ TIA_DRIVE TIA_SENSE VREF_DRIVE VREF_SENSE VDD VSS

* Each DRIVE and SENSE pair closes one loop, so the loop bench can open it
* on the same netlist as the receiver below.
xcore PD VREF VC VB TIA_DRIVE RANGE_ON G_DRIVE_MAIN G_SENSE_MAIN
+ G_DRIVE_REPLICA G_SENSE_REPLICA VDD VSS ccii_core
xtia TIA_DRIVE TIA_SENSE OUT VB IREF RANGE RANGE_ON VDD VSS tia
xbias IREF VB VREF VREF_DRIVE VREF_SENSE VDD VSS bias
.ends receiver_open

* RECEIVER
.subckt receiver PD OUT RANGE IREF VDD VSS
xopen PD OUT RANGE RANGE_ON IREF G_MAIN G_MAIN G_REPLICA G_REPLICA IN IN VREF_LOOP VREF_LOOP
+ VDD VSS receiver_open
.ends receiver
