.subckt rx PD RANGE IREF OUT RXD LOS VDD VSS VDDD VSSD

* FRONT END
xfront PD OUT RANGE RANGE_ON IREF G_MAIN G_MAIN G_REPLICA G_REPLICA IN IN
+ VREF_LOOP VREF_LOOP VDD VSS receiver_open

* DATA PATH
xacquire RANGE_ON IREF ACQ VDD VSS acquire
xdetector OUT TOP BOTTOM ACQ IREF VDD VSS detector
xslicer OUT TOP BOTTOM LOS RXD IREF VDD VSS VDDD VSSD slicer
xlos TOP BOTTOM ACQ IREF LOS VDD VSS VDDD VSSD los

* WIRE LOADS
xw_out OUT VSS cparasitic c=20f            ; OUT from the TIA to the detector and slicer
xw_range_on RANGE_ON VSS cparasitic c=10f
xw_acq ACQ VSS cparasitic c=10f
xw_los LOS VSSD cparasitic c=20f           ; LOS to the slicer's squelch and the pin

.ends rx
