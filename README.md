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

RESULTS_TABLE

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
