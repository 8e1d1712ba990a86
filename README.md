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

Figures are from the schematic (no layout is drawn yet), at the four corners of the
specification, from the runs `signoff sim signoff/papsd2.toml BENCH --corner
typ,slow_cold,slow_hot,fast_hot` of 2026-12-24 on this design (mod all four corners;
ota2_loop and cm_loop after the OTA2 park was mended). int1_offset is from the sign-off
run `make test` of the same day, over its 40 seeds. A dash means the corner is not judged
for that row.

| row | limit | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| mod_typ, density error at 60 mV | <= 0.02 | 0.0016 | - | - | - | met |
| mod_all, density error at 60 mV | <= 0.02 | 0.0016 | 0.0016 | 0.0016 | 0.0016 | met |
| power (uW) | <= 250 | 217.5 | (120.4) | (192.1) | (354.0) | met |
| ota1_gain (dB) | >= 60 | 67.0 | 68.8 | 60.9 | 62.3 | met |
| ota1_pm, worst of P2 transfer and P1 unity gain (deg) | >= 60 | 92.1 | 94.1 | 93.9 | 91.8 | met |
| ota2_pm, worst of P1 transfer and P2 hold (deg) | >= 60 | 94.0 | 93.3 | 92.4 | 94.1 | met |
| int1_settle (ns) | <= 954 | (701.6) | 588.5 | 601.2 | (919.8) | met |
| int1_offset, mean + 3 sigma (mV) | +-2 | - | -0.09 to 0.09 | 0.46 to 0.70 | - | met |
| cm_settle (mV) | <= 20 | 1.3 | 3.1 | 1.9 | 2.1 | met |
| bias_start (us) | <= 50 | 0.30 | 0.51 | 0.34 | 0.23 | met |
| noise, estimate (uVrms, stretch) | <= 15 | 6.9 | 6.2 | 7.8 | 7.6 | met |
| sndr, agree, sinc3 rows | | | | | | not built |

Figures in brackets are printed at corners that the row does not judge. Power at
fast_hot is the IP's own current at 1.32 V and 85 C on the fast process.

Project rows (same runs, schematic):

| row | limit | worst figure | corner |
|---|---|---|---|
| phase_gap (ns) | >= 10 | 12.5 | fast_hot |
| early_open_min / early_open_max (ns) | 5 to 10 | 6.07 / 8.90 | fast_hot / slow_hot |
| latch_after_p1 / latch_before_p1 (ns) | >= 0 | 6.0 / 18.8 | fast_hot |
| comp_decide (ns) | <= 500 | 2.29 | slow_cold |
| comp_offset / comp_hysteresis (mV) | +-30 / +-5 | 1 / -1.6 | fast_hot |
| int1_settle_margin (ns) | >= 0 | 15.4 | fast_hot |
| int2_dac_step (V) | -0.2625 to -0.2375 | -0.2483 | slow_hot |
| int2_input_gain | 0.475 to 0.525 | 0.4977 | slow_hot |
| cs_path_ron / xout_ron / jout_ron (kOhm) | <= 2.5 / 5 / 0.8 | 1.62 / 1.14 / 0.64 | slow_cold |
| int1_plate_min / int1_plate_headroom (V) | >= 0.1 | 0.157 / 0.119 | slow_cold / slow_hot |
| int1_cint_loss (mV a clock) | +-0.1 | 0.052 | fast_hot |
| ota1_ac / ota1_loop / ota2_loop saturation (mV) | >= 50 | 55.8 / 55.3 / 58.6 | slow_cold |
| cm_pm (deg) | >= 60 | 65.6 | slow_cold |
| startup_share (%) | <= 1 | 0.0005 | fast_hot |
| dout_low / dout_high (% of VDD) | <= 10 / >= 90 | 0.0005 / 99.98 | fast_hot |

The crossings of the specification's ranges (`make crossings`) are recorded in the design
notes. Two of them miss: at 1.08 V and 85 C with the low-resistance passives (fast and slow
process) the PMOS cascodes of both OTAs leave saturation and int1 settles late. Both stand
in signoff/pending with the open items.

## Use

| command | what it does |
|---|---|
| `make sim` | netlists every leaf schematic and simulates the whole modulator at the typical corner (`signoff sim signoff/papsd2.toml mod --corner typ`) |
| `make test` | the project's test: netlists, unit tests of the project's measurement scripts, `signoff run` on each configuration in signoff/, then the open list signoff/pending |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passive corners (sweeps/crossings.toml), outside CI |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is on the open list in signoff/pending, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (bias, ota1, ota2, cmfb, int1_sw, int2_sw, comp, clkgen), each edited directly |
| netlist/ | hand-written SPICE of the levels above: int1, int2, papsd2 |
| bench/ | ngspice testbenches, one a figure group |
| tools/ | measurement scripts (density counter, layout rule measurement), with tests in tests/ |
| signoff/ | the sign-off configurations (papsd2, and int1 as one drawn cell), the locked limits and the open list |
| sweeps/ | configurations for runs outside CI |
| doc/ | design review table and design notes |
