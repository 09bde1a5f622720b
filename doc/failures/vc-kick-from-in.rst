VC kicked from IN
=================

After VB was made stiff the step tail at tt was still 0.11 to 0.16% with
the longer flip mirror. A probe of the core nodes showed VC moving by
2.5 mV on every edge and the flip mirror's output current following it for
tens of nanoseconds.

Cause: IN moves by 13 to 18 mV at each edge before the TIA answers, and
M7c's gate-drain capacitance couples that into VC, whose only source is
the 5 uA diode of the VC generator.

Fix: 1.35 pF of cap_cmim from VC to VSS. The kick fell to 0.35 mV.
