# Dual-range photodiode receiver front end

Hard IP in IHP SG13G2 (sg13_hv devices) for a 100 Mb/s plastic-optical-fibre
transceiver. A second-generation current conveyor holds the 500 fF
photodiode at VREF and passes its current to a shunt-feedback TIA, so the
TIA never sees the diode's capacitance. A replica conveyor sinks the
conveyor's standing current at the TIA input through a wide-swing flip
mirror, so the dark output is the same on both ranges. RANGE selects
50 kOhm (0 to 10 uA) or 10 kOhm (0 to 50 uA). A data path behind the TIA
slices OUT at the midpoint of its peak and bottom into a CMOS output RXD and
raises LOS when the light's amplitude falls below 1 uA p-p (5 uA on the
10 kOhm range). The whole receiver is hand-written ngspice netlists of
sg13_hv MOS, rppd, rhigh and cap_cmim. The front end's three blocks, the
conveyor core (both conveyors and the flip mirror), the TIA and the bias
generator, are drawn by klayout.db scripts, and every chain bench runs all
three extracted from their layouts; the data path is schematic so far.

```
                 VDD
                  |
     PD o--X--[ccii main]--------+-----------[tia]------+---------------------o OUT
           |       |             |  IN      RF 50k      |
          RS      Y|             |    leg + TG (RANGE_ON)
           |       +---VREF---+  +-- dark offset sink   +--[detector]--TOP, BOTTOM---+
          VSS              [ccii replica]--[M6/M6c, M7/M7c]  |                       |
                                 |      \__ VC follows I_S   +--[slicer]--MID--------+
     IREF o-----[bias]-----VREF, VB                               |  squelch   [los]---o LOS
                                                                  +------------------o RXD
     RANGE o--[Schmitt]--RANGE_ON--[acquire]--ACQ to detector and los
                      RXD and LOS drivers on VDDD, VSSD
```

## Results

Worst of the five corners (tt; ss at 125 C and 2.7 V with wcs and with bcs
passives; ss at -40 C and 2.7 V; ff at -40 C and 3.6 V). Mismatch rows take
30 fixed-seed samples at every corner. The Run column names the
configuration whose `signoff run` gave the figure, in `.ci/run` on a clean
clone of commit b2bf2e9 (58.3 minutes on 8 cores). In the receiver's run
all three blocks are extracted from their layouts.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| Bandwidth, 50 kOhm, lowest of dark, half and full scale | at least 40 MHz (60 stretch) | 76.1 MHz | ss_hot | receiver | three blocks extracted |
| Bandwidth, 10 kOhm | at least 100 MHz | 162.4 MHz | ss_hot | receiver | three blocks extracted |
| Overshoot, 50 kOhm | at most 15 % | 11.5 % | ss_hot_bcs | receiver | three blocks extracted |
| Overshoot, 10 kOhm | at most 15 % | 12.9 % | ss_hot_bcs | receiver | three blocks extracted |
| Input-referred noise, 10 Hz to 40 MHz, 50 kOhm | at most 150 nA (100 stretch) | 29.2 nA | ss_hot_bcs | receiver | three blocks extracted |
| Transimpedance ratio, 3 sigma of 30 samples | 4.85 to 5.15 | 4.892 to 5.107 | ss_cold (low), ss_hot_bcs (high) | receiver | three blocks extracted |
| Transimpedance, 50 kOhm | 37.5 to 62.5 kOhm | 42.2 to 52.0 kOhm | ff_cold (lowest) | receiver | three blocks extracted |
| Transimpedance, 10 kOhm | 7.5 to 12.5 kOhm | 8.37 to 10.36 kOhm | ss_hot_bcs (lowest) | receiver | three blocks extracted |
| Zero-light difference, 3 sigma of 30 samples | within 50 mV | -37.4 to 33.7 mV | ss_cold | receiver | three blocks extracted |
| Supply power, worse range, dark or full scale | at most 10 mW | 6.23 mW | tt | receiver | three blocks extracted |
| PRBS7 bit errors, both ranges | 0 | 0 | every corner | receiver | three blocks extracted |
| TIA phase margin, 50 / 10 kOhm | at least 45 deg | 70.5 / 59.6 deg | ss_hot_bcs | receiver | three blocks extracted |
| Conveyor loop gain, every sample | at most 0.9 | 0.315 | ss_hot_bcs | receiver | three blocks extracted |
| VREF follower phase margin | at least 45 deg | 73.2 deg | ss_hot_bcs | receiver | three blocks extracted |
| Start-up after a 10 us ramp, or IREF 10 us late | at most 20 us | 10.7 us | ss_hot | receiver | three blocks extracted |
| Model against transistors, 50 kOhm bandwidth | at most 15 % | 2.1 % | ss_hot | receiver | model and three blocks extracted |
| Model's 50 kOhm bandwidth (project row, guards the model's fault) | at least 40 MHz | 74.5 MHz | ss_hot | receiver | model |
| Overload recovery (project row, stretch) | at most 100 ns | 21.9 ns | tt | receiver | three blocks extracted |
| Settling after a RANGE change (project row, stretch) | at most 200 ns | 190.2 ns | ss_hot | receiver | three blocks extracted |
| OUT beyond its end values, RANGE swept (project row) | at most 10 mV | 0.006 mV | ss_hot_bcs | receiver | three blocks extracted |
| M_TIA margin, 30 samples (project row) | at least 0 mV | 251.2 mV | ss_hot | receiver | three blocks extracted |
| M6c / M7c / M7 margins, 30 samples (project rows) | at least 0 mV | 164.4 / 236.7 / 77.2 mV | ss_hot, ss_hot, ss_cold | receiver | three blocks extracted |
| VREF follower margin, 30 samples (project row) | at least 0 mV | 303.9 mV | ss_hot | receiver | three blocks extracted |
| Core's dark difference, sigma of 30 samples (project row) | at most 16.7 mV | 13.3 mV | ff_cold | core | extracted core |
| TIA's own ratio spread, sigma/mean of 30 samples (project row) | at most 0.35 % | 0.121 % | ff_cold | tia | extracted TIA |
| VREF, sigma of 30 samples (project row) | at most 10 mV | 5.48 mV | ss_cold | bias | extracted bias |
| DRC, LVS, extraction of core / TIA / bias | pass | pass; 14,872 / 13,272 / 39,819 um2 |  | core, tia, bias | layout |
| PRBS15 eye at 100 Mb/s, 2 uA on 50 kOhm (record, no limit) |  | Q 19.4, opening 80.5 % | ss_hot_bcs | `make eyes` | model, fitted on the core extracted and the TIA and bias as schematics |
| rx -3 dB bandwidth, 50 kOhm, data path on OUT (project row) | at least 70 MHz | 71.6 MHz | ss_hot | receiver | front end extracted, data path schematic |
| VDD to OUT, 1 to 30 MHz, both ranges, package (project row, open) | at most -20 dB | -5.8 dB | ss_cold | receiver | front end extracted, data path schematic |
| VDD to OUT at 100 MHz (project row, open) | at most -10 dB | +1.8 dB | ss_cold | receiver | front end extracted, data path schematic |
| rx supply power, RXD 1010 at 100 Mb/s into 1 pF (project row) | at most 10 mW | 8.12 mW | tt | receiver | front end extracted, data path schematic |
| RXD threshold against the eye's centre, 2 uA p-p, no mismatch (project row) | within 5 mV | +2.1 to +4.4 mV | ss_hot_bcs | receiver | data path schematic |
| RXD duty-cycle distortion, no mismatch (project row) | at most 1 ns | 0.22 ns | ff_cold | receiver | data path schematic |
| LOS assert level, 50 kOhm, no mismatch (project row) | 0.8 to 1.2 uA | 0.90 to 1.13 uA | ss_hot_bcs, ss_cold | receiver | data path schematic |
| LOS hysteresis, no mismatch (project row) | 1.4 to 1.5 | 1.41 to 1.48 | ss_cold, ss_hot_bcs | receiver | data path schematic |
| RXD bit errors, PRBS7, 2 uA p-p on 50 kOhm (project row, outside CI) | 0 | 0 | every corner | make datapath (sim) | front end extracted, data path schematic |
| RXD edges into 1 pF, 10 to 90 % (project row, outside CI) | at most 1.5 ns | 0.88 ns | ss_hot | make datapath (sim) | front end extracted, data path schematic |
| LOS assert level, 50 / 10 kOhm (project rows, outside CI) | 0.8 to 1.2 / 4 to 6 uA | 1.02 to 1.10 / 4.93 to 5.35 uA |  | make datapath (sim) | front end extracted, data path schematic |
| LOS hysteresis, both ranges (project row, outside CI) | 1.4 to 1.5 | 1.41 to 1.50 (1.5015, missed) | ss_hot_bcs, 10 kOhm | make datapath (sim) | front end extracted, data path schematic |
| LOS assert after full scale stops / deassert at 2 uA (project rows, outside CI) | at most 100 us | 29.1 / 0.19 us | ss_cold / ss_hot | make datapath (sim) | front end extracted, data path schematic |
| RXD edges after the light stops; LOS high at 2 / 10 uA (project rows, outside CI) | 0; 0 | 0; 0 | every corner | make datapath (sim) | front end extracted, data path schematic |
| Power-up in the dark, 10 us ramp: RXD edges, time LOS is low (project rows, outside CI) | 0; 0 us | 0; 0 us | ss_hot, ss_hot_bcs (ss_cold, tt, ff_cold not run) | make datapath (sim) | front end extracted, data path schematic |
| RANGE changed under 10 uA p-p: LOS changes, RXD errors end after (project rows, outside CI) | at most 1; at most 2 us | 0; 0.29 us | ss_hot (ss_cold stopped, tt and ff_cold not run) | make datapath (sim) | front end extracted, data path schematic |
| RXD threshold, mean and 3 sigma of 28 samples at tt (project row, outside CI) | within 5 mV | -7.0 to +11.7 mV (missed) | tt | make datapath (sim) | data path schematic |

Rows marked (sim) come from the `signoff sim` runs of `make datapath` on
the data path's last change, which take about four CPU-hours and stay out
of CI. What is still open stands in `signoff/pending`, which
CI prints: the supply rejection of the 50 kOhm range, the data path's rows
outside CI, the 30-sample threshold error, the 50 kOhm step's tail, and the
kit deck's gaps that the project's own rule check covers. Only a last line
of SIGNOFF PASS is signed off; with the open rows the receiver's run ends
in SIGNOFF OPEN. The short benches' runs at seven crossings of process,
temperature, supply and passives (`doc/crossings.rst`) and the eye records
(`doc/eyes.rst`) were made before the TIA and bias were drawn and have not
been run again. The datasheet is `doc/datasheet.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| PD | in | photodiode cathode, anode at VSS; photocurrent flows out of the pin |
| OUT | out | about 0.24 V above V_GS(M_TIA) in the dark (1.29 V at tt), falling by Z_T times the photocurrent |
| RANGE | in | CMOS level with hysteresis; low selects 50 kOhm, high 10 kOhm |
| IREF | in | 10 uA drawn out of the pin |
| RXD | out | CMOS data on VDDD, high for light; held low while LOS is high |
| LOS | out | CMOS flag on VDDD, high while the light's amplitude is below the assert level |
| VDD, VSS | supply | 2.7 to 3.6 V, -40 to 125 C |
| VDDD, VSSD | supply | the RXD and LOS drivers, at VDD's level |

## Running it

The chain's benches at the typical corner, with their rows (the main job):

    make table

The project's tests and the whole sign-off:

    make test

`make test` runs the tests of the project's scripts (pytest), the
project's own layout rule check on every drawn block, and then `signoff run`
on every configuration in `signoff/`, all four at once. `bash .ci/run` installs what is
missing, runs `make test` and prints `signoff/pending`. `make blocks` runs
the TIA and bias block benches at every corner, `make crossings` the short
benches at the crossings, `make eyes` the model's PRBS15 eye records
(`doc/eyes.rst`), `make plots` the datasheet's curves from a sign-off run's
folder, `make plot` the layout picture, and `make datapath` the data
path's benches that CI's time cannot hold (the rxd, los and acquire
benches of rx at every corner and the threshold bench's 30 samples at every
corner, about four CPU-hours); `python3 doc/plots_datapath.py` then draws
the data path's two curves from `build/datapath`.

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
| `cells/` | one subcircuit a block: ccii, ccii_core, tia, bias, receiver, and the data path's detector, slicer, los, acquire and rx |
| `layout/` | `ccii_core.py`, `tia.py` and `bias.py` draw the core, the TIA and the bias generator into `build/gds/` with the helpers of `draw.py`, `check_rules.py` measures LU.b and the wide-line spacing, `plot_layout.py` draws the pictures |
| `benches/` | ngspice decks, one a bench, `measure.py` (PRBS slicing, overshoot, settling, loop gain), `datapath.py` (the data path's figures: bit errors, edges, eye centre, duty cycle, LOS levels), `crossings.py`, the package and fixtures of rx, and `make_nodeset.py`, which writes `rx_nodeset.sp` |
| `benches/blocks/`, `benches/core/`, `benches/tia/`, `benches/bias/` | block benches of the TIA and the bias generator for the model, and the own benches of the drawn core, TIA and bias |
| `signoff/` | the configurations, the locked limits (a copy, never edited) and the pending list |
| `model/` | the small-signal model of the chain (`chain.py`), its fit from the block benches (`blocks.py`), the model bench's post (`bench.py`), the eye records (`eyes.py`) and the slicer's threshold and duty cycle (`slicer.py`) |
| `tests/` | tests of the scripts; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `doc/` | datasheet, plan, design review, model, eye records, layout, crossings, design failures, and the scripts of the datasheet's plots and table |
