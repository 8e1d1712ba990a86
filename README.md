# PAPSD2

PAPSD2 is a second-order, single-bit, switched-capacitor sigma-delta modulator for the
current and voltage channels of an electricity-meter SoC, built in IHP SG13G2 with sg13_lv
devices on a 1.08 to 1.32 V supply over -40 to 85 C. It runs at 524288 Hz with an
oversampling ratio of 128 (2048 Hz band). Its first integrator uses correlated double
sampling (CDS) with early-opening switches, so the offset and flicker noise of OTA1 are
stored on CCDS in one phase and subtracted in the next.

## Block diagram

```
             +--------------------- int1 ----------------------+      +----------- int2 -----------+
VINP/VINN -->| int1_sw: CS 10p, CREF 2p, CCDS 5p, CINT 10p     |  w1  | int2_sw: CS 2p, CREF 1p,   |  w2
VREFP/VREFN->|   S --CCDS-- X -> ota1 (folded casc. + class A) |----->|   CINT 4p -> ota2 (PMOS in)|-----> comp --> DOUT
VCM -------->|   cmfb (switched-capacitor)                     |      |   cmfb                     |   (LAT)   |
             +-------------------------------------------------+      +----------------------------+           |
                 ^ P1 P1E P2 P2E (+ complements)      ^ D/DB (both DACs, in P1) <------------------------------+
CLK --> clkgen --+------------------------------------+---- LAT --> comp
bias --> VBP VBPC VBN VBNC (wide-swing cascode), VCMI (about 0.3 V) to both integrators
```

The loop realises, with y = +1 when DOUT is 1,

    w1[n+1] = w1[n] + ai1 x[n] - af1 vref y[n]      ai1 = 1.0, af1 = 0.2
    w2[n+1] = w2[n] + ai2 w1[n] - af2 vref y[n]     ai2 = 0.5, af2 = 0.25

with vref = 1.0 V, so full scale is 0.2 V differential peak and the ones-density at a DC
input x is 0.5 + x / 0.4 V.

## Results

ota1, cmfb and int1_sw are drawn (layout/int1.tcl) and every modulator bench simulates
them extracted (capacitance only, with each device's fingers merged into one instance by
`make merged`); the other blocks are simulated from their schematics. signoff labels these
rows "met on the schematic" because papsd2 is a configuration of kind models, but the three
leaves in it are the extracted ones. Figures are from the sign-off run `make test` (.ci/run
on a clean clone of e3b5beb, empty HOME) of 2026-12-25, at the four corners of the
specification, int1_offset over its 40 seeds, with the two-stage OTA1. That run ended
SIGNOFF OPEN on both configurations, with every planted fault caught but
fault_cascode_bias (listed in signoff/pending), and took 5391 s on 8 cores, of which the
agree bench's modulator run at typ took 59.5 CPU minutes. An earlier run of the same design
(46ab2d4) gave the same figures, but its agree run at typ stopped at the former 55-minute
time-out.
The schematic column gives the same row from `signoff sim signoff/papsd2.toml BENCH
--corner typ,slow_cold,slow_hot,fast_hot --schematic` of 2026-12-25 at the corner where the
row is worst. A dash means the corner is not judged for that row.

| row | limit | typ | slow_cold | slow_hot | fast_hot | schematic, worst | state |
|---|---|---|---|---|---|---|---|
| mod_typ, density error at 60 mV | <= 0.02 | 0.0016 | - | - | - | 0.0023 (typ) | met |
| mod_all, density error at 60 mV | <= 0.02 | 0.0016 | 0.0016 | 0.0016 | 0.0016 | 0.0023 (typ only) | met |
| power (uW) | <= 250 | 219.6 | (123.9) | (193.3) | (359.2) | 218.4 (typ) | met |
| ota1_gain (dB) | >= 60 | 87.2 | 89.7 | 84.0 | 83.6 | 83.6 (fast_hot) | met |
| ota1_pm, worst of P2 transfer and P1 unity gain (deg) | >= 60 | 84.8 | 87.1 | 87.9 | 81.4 | 82.1 | met |
| ota2_pm, worst of P1 transfer and P2 hold (deg) | >= 60 | 93.9 | 93.6 | 92.5 | 93.9 | 92.5 | met |
| int1_settle (ns) | <= 954 | - | 477.1 | 425.4 | - | 491.2 (slow_cold) | met |
| int1_offset, mean -+ 3 sigma (mV) | +-2 | - | -0.31 to -0.07 | -0.49 to -0.19 | - | - | met |
| cm_settle (mV) | <= 20 | 1.0 | 1.3 | 2.4 | 2.1 | 2.4 | met |
| bias_start (us) | <= 50 | 0.28 | 0.51 | 0.33 | 0.21 | 0.51 | met |
| noise, estimate (uVrms, stretch) | <= 15 | 10.2 | 9.3 | 11.2 | 11.3 | 11.0 | failing with the P1 sample carried (datasheet) |
| sndr, model (dB) | >= 70 | 77.8 | 78.5 | 77.1 | 77.1 | 77.1 (fast_hot) | met |
| sndr_stretch, model (dB) | >= 76 | 77.8 | 78.5 | 77.1 | 77.1 | 77.1 | failing with the P1 sample carried (datasheet) |
| agree, ones-density model against transistors | <= 0.02 | 0.0039 | 0.0078 | 0.0039 | 0.0039 | - | met |
| sinc3_bench / sinc3_reset (failures / unknown outputs) | 0 / 0 | 0 / 0 | | | | - | met |
| sinc3_setup / sinc3_hold (ns, slow and fast, 5% derate) | >= 0 | 377.35 / 0.122 | | | | - | met |
| sinc3_route (violations) | 0 | 0 | | | | - | met |

Figures in brackets are printed at corners that the row does not judge. Power at
fast_hot is the IP's own current at 1.32 V and 85 C on the fast process. The model's
SNDR is set by noise: its in-band noise reads 10.5 to 12.3 uVrms and HD3 -98 to -100 dBc,
and OTA1's gain falls by at most 0.31 dB from rest to 0.6 V differential output.

Extraction moves the OTA1 figures little: the gain by under 0.1 dB at every corner, the
worst phase margin from 82.1 to 81.4 deg (P1 at fast_hot), int1_settle from 491.2 to 477.1
ns at slow_cold, the noise estimate from 8.9-11.0 to
9.3-11.3 uVrms, and the model's SNDR by 0 to -0.3 dB (77.9 to 77.8 at typ, 78.6 to 78.5 at
slow_cold, 77.4 to 77.1 at slow_hot, 77.1 to 77.1 at fast_hot). The schematic figures are
from the single-bench runs named in the design notes, "OTA1 two-stage sizing".

The drawn int1 (signoff/int1.toml, the same run): 714.7 x 489.7 um, DRC clean, LVS match,
int1_settle on the whole extracted cell with its routing 479.4 ns at slow_cold and 422.2
ns at slow_hot (limit 954). tools/layout_rules.py on its GDS finds no violation of LU.b
(worst tie distance 5.44 um) or of the wide-metal spacing rules (`make layout-rules`);
signoff can't judge those rows, which stand in signoff/pending as a tool item.

![int1 layout](doc/plots/int1_layout.png)

Project rows (same run, extracted leaves):

| row | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| ota1_gain_drop, rest to 0.3 V differential (dB) | <= 3 | 0.26 | 0.31 | 0.28 | 0.23 |
| ota1_gain_600, at 0.6 V differential (dB) | >= 50 | 86.1 | 88.5 | 82.8 | 82.6 |
| ota1_output_margin, output stage at +-0.3 V a side (mV) | >= 100 | 185.8 | 150.1 | 104.3 | 221.7 |
| ota1_stage_margin, first stage on the driver-gate rail (mV) | >= 50 | 119.2 | 108.2 | 73.2 | 114.5 |
| ota1_ac / ota1_loop saturation, every OTA1 device at rest (mV) | >= 50 | 119.2 / 119.2 | 108.2 / 108.2 | 73.2 / 73.2 | 81.0 / 81.9 |
| ota2_loop saturation (mV) | >= 50 | 130.9 | 125.6 | 79.3 | 138.4 |
| cm_pm, every common-mode loop in every configuration (deg) | >= 60 | 65.8 | 65.7 | 66.2 | 66.3 |
| int1_settle_margin, to int2's sample (ns) | >= 0 | - | 447.0 | 498.9 | - |
| int1_p1_settle_margin, OUT within 0.1% before P1E (ns) | >= 0 | - | 579.1 | 631.6 | - |
| phase_gap (ns) | >= 10 | 16.1 | 21.4 | 21.0 | 12.5 |
| early_open_min / early_open_max (ns) | 5 to 10 | 7.21 / 7.23 | 8.50 / 8.53 | 8.88 / 8.90 | 6.07 / 6.08 |
| latch_after_p1 / latch_before_p1 (ns) | >= 0 | 8.2 / 23.5 | 12.1 / 30.4 | 11.4 / 30.3 | 6.0 / 18.8 |
| comp_decide (ns) | <= 500 | 1.16 | 2.29 | 1.94 | 0.74 |
| comp_offset / comp_hysteresis (mV) | +-30 / +-5 | 0 / 0.4 | 0 / 0.4 | 0 / 0.4 | 1 / -1.6 |
| int2_dac_step (V) | -0.2625 to -0.2375 | -0.2489 | -0.2491 | -0.2485 | -0.2488 |
| int2_input_gain | 0.475 to 0.525 | 0.4984 | 0.4986 | 0.4979 | 0.4982 |
| cs_path_ron / xout_ron / jout_ron (kOhm) | <= 2.5 / 5 / 0.8 | 0.57 / 0.60 / 0.33 | 1.62 / 1.14 / 0.64 | 1.16 / 0.94 / 0.54 | 0.39 / 0.38 / 0.23 |
| int1_plate_min / int1_plate_headroom (V) | >= 0.1 | 0.238 / 0.219 | 0.164 / 0.207 | 0.197 / 0.155 | 0.200 / 0.295 |
| int1_cint_loss (mV a clock) | +-0.1 | 0.010 | 0.014 | 0.022 | 0.039 |
| startup_share (%) | <= 1 | 0.0000 | 0.0000 | 0.0000 | 0.0005 |
| dout_low / dout_high (% of VDD) | <= 10 / >= 90 | 0.0000 / 99.98 | 0.0000 / 99.99 | 0.0000 / 99.98 | 0.0005 / 99.98 |
| agree_w2_err (V), model and extracted leaves | <= 0.05 | 0.432 | 0.492 | 0.482 | 0.480 |

cm_pm's worst loop is OTA2's CMFB in its P2 hold; OTA1's switched-capacitor CMFB reads
96.6 to 103.3 deg and its first-stage loop 99.8 to 126.7 deg over the corners and both
phase configurations. agree_w2_err stands open in signoff/pending.

The crossings of the specification's ranges (`make crossings`) are recorded in the design
notes. One of them misses: at 1.08 V and 85 C on the fast process with the low-resistance
passives int1_settle reads 3644 ns, because the held output drifts by -0.095 mV/us over
the bench's 10 us hold (leakage of the off switches). It stands in signoff/pending with
the open items.

The planted faults of papsd2 are caught but one: fault_cascode_bias, a bias slip in OTA1,
makes ota1_ac refuse its operating point, so the model gives no SNDR, which is no catch
(signoff/pending and the design notes).

## Use

| command | what it does |
|---|---|
| `make sim` | netlists every leaf schematic and simulates the whole modulator at the typical corner (`signoff sim signoff/papsd2.toml mod --corner typ`) |
| `make test` | the project's test: netlists, unit tests of the project's measurement scripts, `signoff run` on each configuration in signoff/, then the open list signoff/pending |
| `make layout` | draws int1 and its leaves with Magic (layout/int1.tcl) into build/layout |
| `make merged` | extracts ota1, cmfb and int1_sw and merges each device's fingers (tools/merge_fingers.py) into build/merged, the netlists that papsd2's benches simulate |
| `make layout-rules` | the kit's LU.b and wide-metal spacing rules on int1's GDS (tools/layout_rules.py) |
| `make plots` | renders doc/plots/int1_layout.png from int1's GDS (tools/plot_layout.py) and the datasheet's curves from a sign-off run's files (tools/plot_curves.py, needs requirements-plots.txt) |
| `make model` | runs the real-number model (model/papsd2_model.sv, Icarus) for 2^18 clocks with the parameter set tests/cases/model_typ.params and prints its spectrum figures |
| `make flow` | takes the sinc3 decimator (rtl/sinc3.sv) through the kit's stock OpenROAD flow (flow/run.sh) and prints its slack and violations |
| `make history` | int1's step for each decision after D high and after D low from the same w1, at typ (bench/int1_history.sp through sweeps/history.toml), outside CI |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passive corners (sweeps/crossings.toml), outside CI |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts
under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is on the open list in signoff/pending, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (bias, ota1, ota2, cmfb, int1_sw, int2_sw, comp, clkgen), each edited directly |
| netlist/ | hand-written SPICE of the levels above: int1, int2, papsd2 |
| bench/ | ngspice testbenches, one a figure group, and the decimator's Icarus testbench |
| rtl/ | sinc3.sv, the decimator by 128 |
| model/ | the real-number SystemVerilog model of the loop and its testbench |
| flow/ | the script and settings that take sinc3 through the stock OpenROAD flow |
| layout/ | int1.tcl, the Magic script that draws ota1, cmfb, int1_sw and int1 on the kit's device generators, and leaves.toml, which `make merged` extracts with |
| tools/ | measurement scripts (density counter, saturation margin, layout rule measurement, spectrum, flow reports), the model and agree benches with their block runs, the model runner, the finger merge of the extracted leaves and the plots, with tests in tests/ |
| signoff/ | the sign-off configurations (papsd2, and int1 as one drawn cell), the locked limits and the open list |
| sweeps/ | configurations for runs outside CI |
| doc/ | datasheet, design review table, design notes and the plots |
