<!-- ---------------------------------------------------------------------------
     README.md   Cuyama-Split converter IP
     --------------------------------------------------------------------------- -->

# Cuyama-Split

Cuyama-Split is an on-chip 3.3 V to 1.2 V switched-capacitor converter for the
always-on core domain of a microcontroller on IHP SG13G2. It holds its mean
output within 5 % of 1.2 V from a 3.0 to 3.6 V input at loads up to 1 mA, with
no inductor and no off-chip part. The power stage is a 2:1 series-parallel cell
split into two identical units that run in antiphase. Regulation is by pulse
skipping: at every edge of a 20 MHz clock a StrongARM comparator compares 4/5
of the output with a 0.96 V reference, and a SystemVerilog controller either
fires the next interleaved phase pair or skips it.

## 1 Block diagram

```
             VIN                                                  VOUT
              |                                                     |
CLK --+--> [phasegen] --P1,P1B,P2,P2B--> [power: unit A, unit B] ---+--- [cout]
      |        ^  (VIN domain)            (final drivers, 2x Cfly)  |
      |        | FIRE_HV                                            +--> [divider] --VFB--+
      |    [lvlsh] <-- FIRE -- [ctrl] <-- DEC -- [cmp] <---------------------------------+
      |     |  |  ^             ^  ^               ^   ^
      +-----+  |  +-- VREF      |  |               |   +-- VREF (0.96 V)
               +--- RSTN -------+  |               |
       CLK -> CLKP (VOUT domain, a pulse at each CLK edge)
```

Each block is one SPICE subcircuit under `ip/`, and `ip/cuyama.spice` only
connects them. The controller netlist `ip/ctrl.spice` is generated from
`rtl/ctrl.sv` by Yosys and `scripts/ctrl_netlist.py` (`make ctrl-update`).

The blocks are listed in the table below.

| Block | File | Devices | Function |
|---|---|---|---|
| power | `ip/power.spice`, drawn by `layout/power.tcl` | sg13_hv, cap_cmim | Two units of S1 to S4 with final drivers, 60 pF flying capacitor each |
| phasegen | `ip/phasegen.spice` | sg13_hv | Double-edge toggle from two clock-steered latches, break-before-make phases, pre-drivers |
| lvlsh | `ip/lvlsh.spice` | sg13_hv, sg13_lv, rhigh, cap_cmim | CLKP pulse, FIRE up-shifter, supervisor (V_on and overvoltage) |
| cmp | `ip/cmp.spice` | sg13_lv, rhigh, cap_cmim | Preamplifier, StrongARM latch and SR latch |
| divider | `ip/divider.spice` | rhigh, cap_cmim | Compensated 4/5 feedback divider |
| ctrl | `ip/ctrl.spice` | sg13g2_stdcell | Pulse-skipping decision, generated from `rtl/ctrl.sv` |
| cout | `ip/cout.spice` | sg13_hv, cap_cmim | 5.35 nF output capacitor (tt), hv MOS of 240 repeated cells under MIM |

## 2 Results

The figures below come from one `signoff run` of the whole configuration in
CI (`.ci/run`) on a clean clone of commit 0b2dbda, on the schematics (kit
devices with junction areas and estimated wire loads, no layout extracted
yet). Rows that are not met, or that could not be measured, are listed in
`signoff/pending` with their reasons.

The rows of the specification are summarised in the table below.

| Row | Limit | Figure, schematic | Status |
|---|---|---|---|
| typ_vout (tt, 3.3 V, 1 mA) | 1.14 to 1.26 V | 1.2001 V | met |
| vout_mean (0.1 and 1 mA, 3.0 and 3.6 V) | 1.14 to 1.26 V | 1.1985 to 1.2130 V in 18 of 20 runs | open: the 2 ff_cold runs at 3.6 V stop in ngspice |
| ripple (same runs) | 80 mV or less | 12.4 to 27.9 mV in 18 of 20 runs | open: the same 2 runs |
| eff_3v6 (1 mA, 3.6 V) | 50 % or more | 59.5 (ss_hot) to 60.5 % at four corners | open: the ff_cold run stops in ngspice |
| force_2ma (3.0 V, 2 mA, forced) | 1.14 V or more | 1.229 V (ss_hot) to 1.294 V (ff_cold) | met |
| startup_time (1.2 kohm) | 10 us or less | 1.17 to 1.60 us at four corners | open: the ff_cold run stops in ngspice at 1.36 us |
| startup_peak | 1.32 V or less | 1.227 to 1.241 V at four corners | open: the same run |
| cmp_offset (40 samples, mean +/- 3 sigma) | +/-15 mV | tt -10.5 to +11.6 mV, ff_hot -21.3 to +21.1 mV | open: missed at ff_hot, 8 of 200 samples stop in ngspice |
| iq_noload (tt) | 50 uA or less | 19.86 uA over one fire interval (7.22 us) | met |
| step_vout (0.1 to 1 mA steps) | 1.14 to 1.26 V | 1.1871 to 1.2264 V at three corners | open: the ss_cold and ff_cold runs stop in ngspice |
| model_err, ctrl_bench, ctrl_reset, flow rows | see specification | not built yet | open |
| eff_3v0_typ (stretch, tt, 3.0 V, 1 mA) | 65 % or more | 64.8 % | missed (stretch, gates nothing) |
| model_yield (stretch) | 99.7 % or more | not built yet | open |

At 1 mA the converter fires one phase pair every few clock edges, in bursts of
one fire at 3.6 V and of two or three at 3.0 V. The stretch row eff_3v0_typ
read 71.0 % in the run of 077eb54, before the output capacitor was rebuilt;
in this run tt gives 64.8 % where ss_hot gives 70.4 % and ff_hot 69.7 %. From
that run's conv.dat at 3.0 V and 1 mA, the input charge above half the output
charge is 7.7 pC a fire at tt, 7.1 pC at ss_cold, 4.3 pC at ss_hot and 5.8 pC
at ff_hot, while the block bench pwr_charge gives 4.4 pC of driver charge a
fire at tt and 3.3 V (`make pwr_charge`, commit a250136). Where the rest goes
at tt is not found yet.

The cost of that run is given by bench in the table below, as the minutes
from each run's start to its log's end, summed over the bench's runs.

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| conv | 21 | 221.7 | 18.8 min (ff_hot, 3.6 V, 0.1 mA) |
| startup | 5 | 76.2 | 26.6 min (ss_cold) |
| cmpofs | 200 | 70.1 | 0.6 min |
| force | 5 | 66.6 | 14.1 min (tt) |
| step | 5 | 66.5 | 17.8 min (ss_hot) |
| iq | 1 | 22.3 | 22.3 min |
| typ_vout fault rerun | 1 | 9.0 | 9.0 min |

The spec check took 76.1 minutes and the whole `.ci/run` 85.3 minutes on 8
cores, against the aim of 30 minutes, 200 CPU minutes and 10 minutes a run
(`ci_time` in `signoff/pending`). The runs share 8 cores, eight at a time. The
typ_vout deck, rerun alone for the fault, took about 300 s a simulated
microsecond here, against about 116 s on the machine that timed commit
40308f6 at 48.8 minutes, so the two totals do not compare.

## 3 Use

The converter runs are made with these commands.

| Command | What it runs |
|---|---|
| `make typ` | Whole converter at tt, 3.3 V, 1 mA: mean output, ripple, efficiency, input current. `make typ LOAD=0.1m` runs the light load. |
| `make corners` | The conv bench at all five corners, at 3.0 and 3.6 V, 0.1 and 1 mA |
| `make mc` | Comparator and divider offset, 40 fixed-seed mismatch samples at tt |
| `make blocks CORNER=tt` | Every block bench at one corner, printed to `build/blocks/CORNER.txt` |
| `make BENCH CORNER=ss_cold` | One block bench (`pwr_plates`, `divstep`, `sup_release`, ...) at one corner |
| `make crossings` | Block benches where the ranges cross (`signoff/crossings.toml`), outside CI |
| `make layout` | The drawn power stage, `build/layout/power.gds`; `make layout-plot` redraws `doc/power_layout.png` |
| `make test` | The project's own tests, the drawn stage's `signoff run signoff/power.toml`, then `signoff run signoff/cuyama.toml` |
| `make model`, `make flow`, `make datasheet` | Not built yet; each fails with a message |

CI (`.ci/run`) installs what it needs, checks the tools, calls `make test` and
prints `signoff/pending`. Runs are cut to what their rows read: light-load conv
runs measure two whole fire intervals, the offset ramp moves 1 mV a strobe,
startup ends at 2.5 us, force measures over 0.5 us and iq ends after its
second fire. `doc/failures.rst` gives the check of each cut and the tolerance
changes that were tried and not kept.

## 4 Tools

The project needs the tools below on the PATH, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| `signoff` | Sign-off of every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that rows listed in `signoff/pending` are still open. |
| ngspice 45 | Every bench |
| Yosys (with read_slang) | Synthesis of the controller |
| Icarus Verilog | The controller's decision-rule test |
| Python 3 with pytest | Measurement code, netlist writer and their tests |
| Magic, netgen, KLayout | The drawn power stage, its DRC, LVS and extraction (through `signoff`) and its picture |
| OpenROAD, Verilator | Checked by CI for the flow and the model, which are not built yet |

## 5 Status

Every row that is not met and every part that is not built yet is listed in
`signoff/pending` with its reason. The design review of the plan and its cover
are in `doc/design_review.rst`, the block bench results in `doc/blocks.rst`,
and the design failures met so far in `doc/failures.rst`.
