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
VREFP/VREFN->|   S --CCDS-- X -> ota1 (NMOS in, folded casc.)  |----->|   CINT 4p -> ota2 (PMOS in)|-----> comp --> DOUT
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
on a clean clone of 7dbc9ea, empty HOME) of 2026-12-25, at the four corners of the
specification, int1_offset over its 40 seeds. That run ended SIGNOFF OPEN on both
configurations, with every planted fault caught, and took 3047 s on 8 cores with the
model and agree benches; the run before them (936615c, one other simulation on the
machine) took 2713 s with the same transistor figures. The schematic column gives the same row
from `signoff sim signoff/papsd2.toml BENCH --corner typ,slow_cold,slow_hot,fast_hot` of
2026-12-24 with the same bias (6 seeds for int1_offset), at the corner where the row is
worst. A dash means the corner is not judged for that row.

| row | limit | typ | slow_cold | slow_hot | fast_hot | schematic, worst | state |
|---|---|---|---|---|---|---|---|
| mod_typ, density error at 60 mV | <= 0.02 | 0.0016 | - | - | - | 0.0016 | met |
| mod_all, density error at 60 mV | <= 0.02 | 0.0016 | 0.0055 | 0.0055 | 0.0016 | 0.0016 | met |
| power (uW) | <= 250 | 220.6 | (116.5) | (190.1) | (368.8) | 217.5 (typ, before the bias divider) | met |
| ota1_gain (dB) | >= 60 | 66.9 | 69.2 | 63.5 | 64.9 | 63.5 | met |
| ota1_pm, worst of P2 transfer and P1 unity gain (deg) | >= 60 | 92.1 | 93.9 | 93.7 | 91.9 | 92.0 | met |
| ota2_pm, worst of P1 transfer and P2 hold (deg) | >= 60 | 93.9 | 93.6 | 92.5 | 93.9 | 92.5 | met |
| int1_settle (ns) | <= 954 | (671.7) | 591.7 | 741.5 | (636.3) | 700.0 | met |
| int1_offset, mean -+ 3 sigma (mV) | +-2 | - | -0.31 to -0.10 | 0.11 to 0.43 | - | 0.47 to 0.65 (slow_hot, 6 seeds) | met |
| cm_settle (mV) | <= 20 | 1.0 | 0.2 | 0.5 | 2.4 | not run with this bias | met |
| bias_start (us) | <= 50 | 0.28 | 0.51 | 0.33 | 0.21 | 0.51 | met |
| noise, estimate (uVrms, stretch) | <= 15 | 6.9 | 6.2 | 7.7 | 7.6 | 7.7 | met |
| sndr, model (dB) | >= 70 | 71.1 | 69.3 | 60.1 | 68.4 | - | open (signoff/pending) |
| agree, ones-density model against transistors | <= 0.02 | 0.0039 | 0.0000 | 0.0039 | 0.0000 | - | met |
| sinc3_bench / sinc3_reset (failures / unknown outputs) | 0 / 0 | 0 / 0 | | | | - | met |
| sinc3_setup / sinc3_hold (ns, slow and fast, 5% derate) | >= 0 | 377.35 / 0.122 | | | | - | met |
| sinc3_route (violations) | 0 | 0 | | | | - | met |

Figures in brackets are printed at corners that the row does not judge. Power at
fast_hot is the IP's own current at 1.32 V and 85 C on the fast process.

Extraction moves int1_settle by +0 to +41 ns (671.7 against 666.5 ns at typ, 591.7
against 561.5 at slow_cold, 741.5 against 700.0 at slow_hot, 636.3 against 636.0 at
fast_hot) and shifts int1_offset's mean by about -0.2 mV at slow_cold and -0.3 mV at slow_hot; the OTA
gains, phase margins and saturation margins move by under 0.1 dB, 0.5 deg and 1 mV.
int1_settle moves by up to 4% with changes that carry no current, such as dropping
ota1's shorted dummies (698.3 against 671.7 ns at typ, design notes), so differences of
that size between these runs are not the circuit's.

The drawn int1 (signoff/int1.toml, the same run): 724.6 x 483.3 um, DRC clean, LVS match,
int1_settle on the whole extracted cell with its routing 596.7 ns at slow_cold and 754.5
ns at slow_hot (limit 954). tools/layout_rules.py on its GDS finds no violation of LU.b
(worst tie distance 5.44 um) or of the wide-metal spacing rules (`make layout-rules`);
signoff can't judge those rows, which stand in signoff/pending as a tool item.

![int1 layout](doc/plots/int1_layout.png)

Project rows (same run, extracted leaves):

| row | limit | worst figure | corner |
|---|---|---|---|
| phase_gap (ns) | >= 10 | 12.5 | fast_hot |
| early_open_min / early_open_max (ns) | 5 to 10 | 6.07 / 8.90 | fast_hot / slow_hot |
| latch_after_p1 / latch_before_p1 (ns) | >= 0 | 6.0 / 18.8 | fast_hot |
| comp_decide (ns) | <= 500 | 2.29 | slow_cold |
| comp_offset / comp_hysteresis (mV) | +-30 / +-5 | 1 / -1.6 | fast_hot |
| int1_settle_margin (ns) | >= 0 | 182.7 | slow_hot |
| int2_dac_step (V) | -0.2625 to -0.2375 | -0.2485 | slow_hot |
| int2_input_gain | 0.475 to 0.525 | 0.4979 | slow_hot |
| cs_path_ron / xout_ron / jout_ron (kOhm) | <= 2.5 / 5 / 0.8 | 1.62 / 1.14 / 0.64 | slow_cold |
| int1_plate_min / int1_plate_headroom (V) | >= 0.1 | 0.162 / 0.127 | slow_cold / slow_hot |
| int1_cint_loss (mV a clock) | +-0.1 | 0.072 | slow_cold |
| ota1_ac / ota1_loop / ota2_loop saturation (mV) | >= 50 | 79.8 / 79.5 / 79.3 | slow_hot |
| cm_pm (deg) | >= 60 | 68.4 | slow_cold |
| startup_share (%) | <= 1 | 0.0005 | fast_hot |
| dout_low / dout_high (% of VDD) | <= 10 / >= 90 | 0.0005 / 99.98 | fast_hot |
| agree_w2_err (V), model and extracted leaves | <= 0.05 | 0.444, open | slow_cold |

The crossings of the specification's ranges (`make crossings`) are recorded in the design
notes. One of them misses: at 1.08 V and 85 C on the fast process with the low-resistance
passives int1 settles in 3036 ns, because OTA1's PMOS stack runs out of headroom at the
full 0.6 V swing. It stands in signoff/pending with the open items.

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
