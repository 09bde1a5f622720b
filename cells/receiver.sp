* RECEIVER WITH OPEN LOOPS
* Every loop that the loop bench measures is a pair of pins here, so that
* the closed receiver below and the loop bench share one netlist.
.subckt receiver_open PD OUT RANGE IREF
+ G_DRIVE_MAIN G_SENSE_MAIN G_DRIVE_REPLICA G_SENSE_REPLICA
+ TIA_DRIVE TIA_SENSE VREF_DRIVE VREF_SENSE VDD VSS
xcore PD VREF VC VB TIA_DRIVE RANGE G_DRIVE_MAIN G_SENSE_MAIN
+ G_DRIVE_REPLICA G_SENSE_REPLICA VDD VSS ccii_core
xtia TIA_DRIVE TIA_SENSE OUT VB RANGE VDD VSS tia
xbias IREF VB VREF VREF_DRIVE VREF_SENSE VDD VSS bias
.ends receiver_open

* RECEIVER
.subckt receiver PD OUT RANGE IREF VDD VSS
xopen PD OUT RANGE IREF G_MAIN G_MAIN G_REPLICA G_REPLICA IN IN VREF_LOOP VREF_LOOP
+ VDD VSS receiver_open
.ends receiver
