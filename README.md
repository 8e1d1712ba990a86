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
specification. The mod and int1_offset rows come from `signoff sim signoff/papsd2.toml mod`
and `signoff sim signoff/papsd2.toml int1_offset --corner slow_cold` (and `slow_hot`) of
2026-12-24, the others from the sign-off run `signoff run signoff/papsd2.toml` of the
same day.
A dash means the corner is not judged for that row; "refused" means the bench's
operating-point check printed no figure.

| row | limit | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| mod_typ, density error at 60 mV | <= 0.02 | 0.0023 | - | - | - | met |
| mod_all, density error at 60 mV | <= 0.02 | 0.0023 | 0.0016 | 0.0016 | 0.0055 | met |
| power (uW) | <= 250 | 233.4 | - | - | - | met |
| ota1_gain (dB) | >= 60 | 61.0 | 65.3 | 55.8 | refused | open |
| ota1_pm, P2 transfer / P1 unity gain (deg) | >= 60 | 102.8 / 92.0 | 98.7 / 92.6 | 103.3 / 94.0 | refused | open |
| ota2_pm, P1 transfer / P2 hold (deg) | >= 60 | 100.0 / 103.9 | 109.8 / 100.7 | 106.3 / 102.0 | refused | open |
| int1_settle (ns) | <= 954 | 754.9 | 827.9 | 1033.6 | 776.1 | open |
| int1_offset, abs(mean) + 3 sigma over 40 seeds (mV) | <= 2 | - | 0.10 | 0.17 | - | met |
| cm_settle (mV) | <= 20 | 2.7 | 5.8 | 2.5 | 3.0 | met |
| bias_start (us) | <= 50 | 0 | 0 | 0 | 0 | met |
| noise, estimate (uVrms, stretch) | <= 15 | 5.8 | 5.0 | 6.5 | refused | met where printed |
| sndr, agree, sinc3 rows | | | | | | not built |

Project rows (same run, schematic):

| row | limit | worst figure | corner |
|---|---|---|---|
| phase_gap (ns) | >= 10 | 12.4 | fast_hot |
| early_open_min / early_open_max (ns) | 5 to 10 | 6.17 / 9.12 | fast_hot / slow_hot |
| latch_after_p1 / latch_before_p1 (ns) | >= 0 | 5.9 / 19.1 | fast_hot |
| comp_decide (ns) | <= 500 | 2.29 | slow_cold |
| comp_offset / comp_hysteresis (mV) | +-30 / +-5 | 1 / -1.6 | fast_hot |
| int1_settle_margin (ns) | >= 0 | -107.0 | slow_hot (open) |
| int2_dac_step (V) | -0.2625 to -0.2375 | -0.2483 | fast_hot |
| int2_input_gain | 0.475 to 0.525 | 0.4976 | fast_hot |
| cs_path_ron (kOhm) | <= 2.5 | 1.62 | slow_cold |
| xout_ron (kOhm) | <= 5 | 1.14 | slow_cold |

Every open row and every part not built yet is listed with its reason in
signoff/pending.

## Use

| command | what it does |
|---|---|
| `make sim` | netlists every leaf schematic and simulates the whole modulator at the typical corner (`signoff sim signoff/papsd2.toml mod --corner typ`) |
| `make test` | the project's test: netlists, unit tests of the project's measurement scripts, `signoff run` on each configuration in signoff/, then the open list signoff/pending |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is on the open list in signoff/pending, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (bias, ota1, ota2, cmfb, int1_sw, int2_sw, comp, clkgen) |
| netlist/ | hand-written SPICE of the levels above: int1, int2, papsd2 |
| bench/ | ngspice testbenches, one a figure group |
| tools/ | measurement scripts the benches call, with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review table and design notes |
