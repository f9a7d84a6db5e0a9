# Fabric-clock PLL on IHP SG13G2

This IP is the fabric clock of a network-switch die. It is an integer-N charge-pump PLL on IHP SG13G2 at 1.2 V that locks a 6.4 GHz complementary LC oscillator to a 200 MHz reference (N = 32) and drives 3.2 GHz and 1.6 GHz fabric clocks. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, simulated in ngspice 45. The oscillator's NMOS and PMOS transconductances are held equal by a symmetry trim that nulls the tank common mode against half the tail-node voltage, which cuts flicker up-conversion.

```
 ref_in - refbuf -+-> pfd - up/dn -> cp -> lpf - vtune -> vco (core, bank, coil) -> div_cml2 -> cml2cmos -+-> div16 - fb -> pfd
                  |     +-> lock_sense -> logic    +-> window comparators (on vctrl) -> logic           +-> outbuf -> clk3g2, clk1g6
                  +- tspc /2 -> clk_logic          trim_sense -> comparator -> logic                     +- fb - tspc /2 -> tap100m -> logic
                  logic - band[3:0], trim[4:0], hold, en, pump_en -> analog, each through a kit buffer cell
```

## Results

Every figure below is from a schematic simulation (no layout exists yet). The sign-off figures come from `signoff run signoff/pll.toml`; the block figures come from the block testbenches in benches/blocks/, run with `python3 -m fabclk.run DECK --corner CORNER`.

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed in signoff/pending, which CI prints.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the machine), ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). On a fresh machine:

```
bash .ci/run                       # installs the Debian packages, runs the tests, then the whole sign-off
```

or step by step:

```
apt-get install -y make python3 python3-numpy python3-pytest python3-matplotlib
make test                          # unit tests of the measurement code
signoff run signoff/pll.toml       # every check, at every corner
```

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other make targets run one thing while designing: `make loop CORNER=typical` (the settling run outside signoff), `make signoff-loop CORNER=typical` (the loop bench through signoff at one corner), `make tables` (gm/ID and delay tables), `make tuning CORNER=typical` (tuning curves) and `make trim-spread` (the untrimmed trim spread).

## Blocks

BLOCKS_TABLE

## Loop bench

The loop bench (`python3 -m fabclk.loop`, bench loop in signoff/pll.toml) runs the corner's whole transistor deck. It first makes three free-running runs of 40 ns with the hold switch closed and the pump off, two to measure the oscillator gain and one at the vpreset solved for 6.4 GHz. It then places the reference edge 100 ps ahead of the feedback edge, opens the hold and enables the pump, and runs on until the error has settled. It prints phase_error_ps, the largest magnitude of the feedback-minus-reference edge time over the last 20 reference cycles, and exits non-zero when a simulation fails or a waveform is missing or garbled. Band and trim sit at preset codes, each driven through a kit buffer cell, and the supply reaches the IP through 0.3 ohm and 0.5 nH.

LOCK_PLOT

## CPU time

CPU_TABLE

## Design records

doc/design_review.rst holds the review of the plan, with the test or run that covers each finding. doc/notes/ holds a short note on every design failure met so far, with its cause and fix. doc/trim_spread.md records the untrimmed trim spread and the segment sizing drawn from it. The gm/ID and delay tables are generated into build/tables by scripts/gmid_tables.py.
