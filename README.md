# Dual-range photodiode receiver front end

Hard IP in IHP SG13G2 (sg13_hv devices) for a 100 Mb/s plastic-optical-fibre
transceiver. A second-generation current conveyor holds the 500 fF
photodiode at VREF and passes its current to a shunt-feedback TIA, so the
TIA never sees the diode's capacitance. A replica conveyor sinks the
conveyor's standing current at the TIA input through a wide-swing flip
mirror, so the dark output is the same on both ranges. RANGE selects
50 kOhm (0 to 10 uA) or 10 kOhm (0 to 50 uA). The whole chain is
hand-written ngspice netlists of sg13_hv MOS, rppd and cap_cmim. Its three
blocks, the conveyor core (both conveyors and the flip mirror), the TIA and
the bias generator, are drawn by klayout.db scripts, and every chain bench
runs all three extracted from their layouts.

```
                 VDD
                  |
     PD o--X--[ccii main]--------+-----------[tia]------o OUT (500 fF)
           |       |             |  IN      RF 50k      |
          RS      Y|             |    leg + TG (RANGE_ON)
           |       +---VREF---+  +-- dark offset sink (IREF copy)
          VSS              [ccii replica]--[M6/M6c, M7/M7c] sinks I_S at IN
                                 |      \__ VC follows I_S
     IREF o-----[bias]-----VREF, VB         RANGE o--[Schmitt]--RANGE_ON
```

## Results

Worst of the five corners (tt; ss at 125 C and 2.7 V with wcs and with bcs
passives; ss at -40 C and 2.7 V; ff at -40 C and 3.6 V). Mismatch rows take
30 fixed-seed samples at every corner. Unless the Run column says
otherwise, a figure comes from `signoff run signoff/receiver.toml`, in which
the conveyor core is extracted from its layout and the TIA and bias are
schematics.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| Bandwidth, 50 kOhm, lowest of dark, half and full scale | at least 40 MHz (60 stretch) | 72.9 MHz | ss_hot | receiver | extracted core; tia and bias schematic |
| Bandwidth, 10 kOhm | at least 100 MHz | 169.9 MHz | ss_hot | receiver | extracted core; tia and bias schematic |
| Overshoot, 50 kOhm | at most 15 % | 8.6 % | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| Overshoot, 10 kOhm | at most 15 % | 9.3 % | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| Input-referred noise, 10 Hz to 40 MHz, 50 kOhm | at most 150 nA (100 stretch) | 29.7 nA | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| Transimpedance ratio, 3 sigma of 30 samples | 4.85 to 5.15 | 4.882 to 5.107 | ss_cold | receiver | extracted core; tia and bias schematic |
| Transimpedance, 50 kOhm | 37.5 to 62.5 kOhm | 42.1 to 52.0 kOhm | ff_cold (lowest) | receiver | extracted core; tia and bias schematic |
| Transimpedance, 10 kOhm | 7.5 to 12.5 kOhm | 8.37 to 10.38 kOhm | ss_hot_bcs (lowest) | receiver | extracted core; tia and bias schematic |
| Zero-light difference, 3 sigma of 30 samples | within 50 mV | -37.4 mV | ss_cold | receiver | extracted core; tia and bias schematic |
| Supply power, worse range, dark or full scale | at most 10 mW | 6.48 mW | tt | receiver | extracted core; tia and bias schematic |
| PRBS7 bit errors, both ranges | 0 | 0 | every corner | receiver | extracted core; tia and bias schematic |
| TIA phase margin, 50 / 10 kOhm | at least 45 deg | 74.6 / 61.5 deg | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| Conveyor loop gain, every sample | at most 0.9 | 0.317 | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| VREF follower phase margin | at least 45 deg | 67.1 deg | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| Start-up after a 10 us ramp | at most 20 us | 15.6 us | ss_hot | receiver | extracted core; tia and bias schematic |
| Model against transistors, 50 kOhm bandwidth | at most 15 % | 3.0 % | ss_hot | receiver | model and extracted core |
| Model's 50 kOhm bandwidth (project row, guards the model's fault) | at least 40 MHz | 70.7 MHz | ss_hot | receiver | model |
| Overload recovery (project row, stretch) | at most 100 ns | 17.9 ns | ss_hot | receiver | extracted core; tia and bias schematic |
| Settling after a RANGE change (project row, stretch) | at most 200 ns | 140.3 ns | ss_hot | receiver | extracted core; tia and bias schematic |
| OUT beyond its end values, RANGE swept (project row) | at most 10 mV | 0.008 mV | ss_hot_bcs | receiver | extracted core; tia and bias schematic |
| M_TIA margin, 30 samples (project row) | at least 0 mV | 256 mV | ss_hot | receiver | extracted core; tia and bias schematic |
| M6c / M7c / M7 margins, 30 samples (project rows) | at least 0 mV | 159.6 / 243.4 / 78.6 mV | ss_hot, ss_hot, ss_cold | receiver | extracted core; tia and bias schematic |
| VREF follower margin, 30 samples (project row) | at least 0 mV | 306.1 mV | ss_hot | receiver | extracted core; tia and bias schematic |
| Core's dark difference, sigma of 30 samples (project row) | at most 16.7 mV | 13.3 mV | ff_cold | core | extracted core |
| Core DRC, LVS, extraction, area | pass | pass, 14,872 um2 | | core | layout |
| TIA's own ratio spread, sigma/mean of 30 samples (project row) | at most 0.35 % | 0.109 % | ff_cold | tia | extracted TIA |
| TIA DRC, LVS, extraction, area | pass | pass, 11,680 um2 | | tia | layout |
| PRBS15 eye at 100 Mb/s, 2 uA on 50 kOhm (record, no limit) | | Q 19.4, opening 80.5 % | ss_hot_bcs | `make eyes` | model |

Every row above is met. The receiver run, the core run and the TIA run each
end in SIGNOFF PASS. Only a last line of SIGNOFF PASS is signed off.

The receiver rows above predate the drawn TIA. Since it was drawn, every
chain bench runs the TIA extracted, and the receiver configuration has not
been run whole again. With the TIA and the core extracted, each bench was
run once at tt with every row met, and zt_ratio and the zero-light
difference over their 30 samples at all five corners: 4.888 to 5.098 and
-37.9 to 33.7 mV at 3 sigma, the low ends at ss_cold. The figures are in
the TIA part of `doc/layout.rst`. What is still open
stands in `signoff/pending`, which CI prints. The short benches were also
run at seven crossings of process, temperature, supply and passives
(`doc/crossings.rst`), with no row missed. One target of the design
review that is not a row, the 50 kOhm step's tail 20 ns after an edge,
stays open in `signoff/pending`. The datasheet is `doc/datasheet.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| PD | in | photodiode cathode, anode at VSS; photocurrent flows out of the pin |
| OUT | out | about 0.24 V above V_GS(M_TIA) in the dark (1.29 V at tt), falling by Z_T times the photocurrent |
| RANGE | in | CMOS level with hysteresis; low selects 50 kOhm, high 10 kOhm |
| IREF | in | 10 uA drawn out of the pin |
| VDD, VSS | supply | 2.7 to 3.6 V, -40 to 125 C |

## Running it

The chain's benches at the typical corner, with their rows (the main job):

    make table

The project's tests and the whole sign-off:

    make test

`make test` runs the tests of the project's scripts (pytest), the
project's own layout rule check on every drawn block, and then `signoff run`
on every configuration in `signoff/`. `bash .ci/run` installs what is
missing, runs `make test` and prints `signoff/pending`. `make blocks` runs
the TIA and bias block benches at every corner, `make crossings` the short
benches at the crossings, `make eyes` the model's PRBS15 eye records
(`doc/eyes.rst`), `make plots` the datasheet's curves from a sign-off run's
folder, and `make plot` the layout picture.

What the project needs:

- `signoff`, the sign-off command of this machine. It is the project's
  sign-off, and only a last line of SIGNOFF PASS is signed off.
- ngspice 45, Magic and netgen, with the IHP SG13G2 PDK under `$PDK_ROOT`.
- KLayout (the `klayout` binary for the layout script and the Python
  module for the rule check and the picture).
- Python 3 with numpy, pytest and matplotlib (`requirements.txt`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block: ccii, ccii_core, tia, bias, receiver |
| `layout/` | `ccii_core.py`, `tia.py` and `bias.py` draw the core, the TIA and the bias generator into `build/gds/` with the helpers of `draw.py`, `check_rules.py` measures LU.b and the wide-line spacing, `plot_layout.py` draws the pictures |
| `benches/` | ngspice decks, one a bench, `measure.py` (PRBS slicing, overshoot, settling, loop gain) and `crossings.py` |
| `benches/blocks/`, `benches/core/`, `benches/tia/`, `benches/bias/` | block benches of the TIA and the bias generator for the model, and the own benches of the drawn core, TIA and bias |
| `signoff/` | the configurations, the locked limits (a copy, never edited) and the pending list |
| `model/` | the small-signal model of the chain (`chain.py`), its fit from the block benches (`blocks.py`), the model bench's post (`bench.py`) and the eye records (`eyes.py`) |
| `tests/` | tests of the scripts; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `doc/` | datasheet, plan, design review, model, eye records, layout, crossings, design failures, and the scripts of the datasheet's plots and table |
