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
The power stage, the comparator and the divider are drawn, each by one
Magic script under `layout/`, and each is signed off on its own
(`signoff/power.toml`, `signoff/cmp.toml`, `signoff/divider.toml`). The
converter benches run their capacitance-only extractions: the comparator's
and the divider's as signoff extracts them, and the power stage's as an
extraction in which each transistor's parallel fingers are one instance with
`M=n` (92 transistors in place of the 162 that Magic lists finger by
finger), which signoff matches against the schematic in every run.

The blocks are listed in the table below.

| Block | File | Devices | Function |
|---|---|---|---|
| power | `ip/power.spice`, drawn by `layout/power.tcl`, extracted by `layout/power_pex.tcl` | sg13_hv, cap_cmim | Two units of S1 to S4 with final drivers, 60 pF flying capacitor each |
| phasegen | `ip/phasegen.spice` | sg13_hv | Double-edge toggle from two latches clocked by CLK itself, break-before-make phases, pre-drivers |
| lvlsh | `ip/lvlsh.spice` | sg13_hv, sg13_lv, rhigh, cap_cmim | CLKP pulse, FIRE up-shifter, supervisor (V_on and overvoltage) |
| cmp | `ip/cmp.spice`, drawn by `layout/cmp.tcl` | sg13_lv, rhigh, cap_cmim | Preamplifier, StrongARM latch and SR latch |
| divider | `ip/divider.spice`, drawn by `layout/divider.tcl` | rhigh, cap_cmim | Compensated 4/5 feedback divider of five bent rhigh units |
| ctrl | `ip/ctrl.spice` | sg13g2_stdcell | Pulse-skipping decision, generated from `rtl/ctrl.sv` |
| cout | `ip/cout.spice` | sg13_hv, cap_cmim | 5.35 nF output capacitor (tt), hv MOS of 240 repeated cells under MIM |

## 2 Results

The figures below come from one `signoff run` of the whole configuration in
CI (`.ci/run`) on a clean clone of commit a270f12. The power stage, the
comparator and the divider run as their capacitance-only extractions from
the drawn layouts (`make layout`), and the other blocks as schematics with
junction areas and estimated wire loads. Rows that are not met, or that
could not be measured, are listed in `signoff/pending` with their reasons.

The rows of the specification are summarised in the table below.

| Row | Limit | Figure (power stage, comparator and divider extracted) | Status |
|---|---|---|---|
| typ_vout (tt, 3.3 V, 1 mA) | 1.14 to 1.26 V | 1.2001 V | met |
| vout_mean (0.1 and 1 mA, 3.0 and 3.6 V) | 1.14 to 1.26 V | 1.1984 to 1.2125 V in all 20 runs | met |
| ripple (same runs) | 80 mV or less | 12.6 to 29.8 mV | met |
| eff_3v6 (1 mA, 3.6 V) | 50 % or more | 60.2 (ss_hot) to 61.0 % (ff_cold) | met |
| force_2ma (3.0 V, 2 mA, forced) | 1.14 V or more | 1.2127 V (ss_hot) to 1.2608 V (ff_cold) | met |
| startup_time (1.2 kohm) | 10 us or less | 1.14 to 1.63 us | met |
| startup_peak | 1.32 V or less | 1.2519 to 1.2758 V (ff_hot) | met |
| cmp_offset (40 samples, mean +/- 3 sigma) | +/-15 mV | -9.66 to +8.49 mV at ff_hot (sigma 3.02 mV), 2.12 to 2.72 mV sigma elsewhere | met |
| iq_noload (tt) | 50 uA or less | 8.53 uA over one whole fire interval | met |
| step_vout (0.1 to 1 mA steps) | 1.14 to 1.26 V | 1.1861 to 1.2259 V | met |
| model_err (model against transistors, 1 mA) | 15 mV or less | 0.87 to 2.03 mV (ff_hot) | met |
| ctrl_bench (failures around the model) | 0 | 0 | met |
| ctrl_reset (unknown outputs after reset, RTL and gates) | 0 | 0 | met |
| flow_drc (routing violations) | 0 | 0 | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | 0 ns or more | 0.244 ns, 0.072 ns (hold) | met |
| eff_3v0_typ (stretch, tt, 3.0 V, 1 mA) | 65 % or more | 69.48 % | met (stretch) |
| model_yield (stretch, 3.0 V, slow corners) | 99.7 % or more | 100 % of 1000 draws at ss_cold and ss_hot | met (stretch) |

The project's own rows, unlocked, are below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| startup_time_vin_* and startup_peak_vin_* (the other input voltage at each corner) | 10 us, 1.32 V | 1.17 to 1.50 us, peaks 1.2441 to 1.3020 V | met |
| force_noload_guard (3.6 V, no load, forced) | 1.5 V or less | 1.4674 V to 1.4862 V (ss_hot) | met |

The drawn blocks have their own sign-off runs in the same CI run, each
SIGNOFF PASS with DRC, LVS, extraction, its row and its planted layout
fault: `signoff/power.toml` (largest switch resistance at ss_hot),
`signoff/cmp.toml` (systematic offset of the drawn comparator at every
corner, 0.090 to 0.096 mV at the output) and `signoff/divider.toml` (VFB
drift after a 26 mV step at every corner, -0.007 to -0.149 mV). The
converter's planted faults are caught: swapped comparator inputs give
1.2770 V at tt, a divider unit drawn to VSS gives a model error of 31.5 to
76.0 mV, and the controller fault 22,942 bench failures.

The no-load input current is 8.53 uA at tt, against 10.34 uA for the tree
before the phase generator's clock was cut, both with the iq bench that
starts at the trip (`signoff sim` outside CI). The CI run of 3bac768 read
12.70 uA, because its bench then started 5 mV under the trip and its window
ended with the output capacitor fuller than it began (design failures,
section 5). At every corner, each at its own input voltage, the no-load
current is given in the table below, from `make iq-corners` on a270f12
outside CI. The split by block is in the block results, section 9.

| Corner | VIN | No-load input current | Fire interval |
|---|---|---|---|
| tt | 3.3 V | 8.53 uA | 8.20 us |
| ss_cold | 3.0 V | 7.29 uA (least) | 5.60 us |
| ss_hot | 3.0 V | 8.34 uA | 5.02 us |
| ff_hot | 3.6 V | 11.17 uA (most) | 9.70 us |
| ff_cold | 3.6 V | 9.45 uA | 11.33 us |

The start-up peaks moved with the drawn comparator and divider: the highest
is 1.3020 V at ss_cold and 3.6 V, against 1.2559 V on their schematics (CI
run of 80fc083). The drawn comparator's wiring raises its strobe charge
(`cmp_strobe` in `signoff/pending`).

At 1 mA the converter fires one phase pair every few clock edges, in bursts of
one fire at 3.6 V and of two or three at 3.0 V. conv also prints VOUT at the
comparator's sample after each burst and at the burst's peak: 89.4 to 99.7 %
of a burst has landed by the next sample at 1 mA. Efficiency is measured
between equal levels of VOUT just before two fires, so it no longer moves by
a point with the window's start (design failures, section 5).

The converter's area is given by block in the table below, from `make area`
on 0ac6333. The power stage (`doc/power_layout.png`, 577 x 286 um with its
flying capacitors), the comparator (`doc/cmp_layout.png`) and the divider
(`doc/divider_layout.png`) are drawn.

| Block | Area | Source |
|---|---|---|
| power | 0.165 mm2 | drawn (signoff's figure) |
| cout | 0.996 mm2 | estimated, 240 hv MOS cells under MIM |
| divider | 0.015 mm2 | drawn (signoff's figure) |
| cmp | 0.011 mm2 | drawn (signoff's figure) |
| lvlsh, ctrl, phasegen | 0.003 mm2 | estimated |
| converter | 1.190 mm2 | against 1 mm2 in the plan |

The cost of the CI run of a270f12 is given by bench in the table below, as
the minutes from each run's start to its log's end, summed over the bench's
runs, with one run a core on 8 cores.

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| conv | 21 | 66.6 | 5.4 min (ff_cold, 3.6 V, 0.1 mA) |
| startup | 11 | 58.7 | 12.2 min (ss_cold) |
| step | 5 | 29.9 | 7.2 min (ss_cold) |
| force | 10 | 23.0 | 3.0 min (ss_cold, 3.0 V, 2 mA) |
| model | 5 | about 14.2 | 3.6 min (ff_cold) |
| cmpofs | 200 | 8.0 | 0.1 min |
| iq | 1 | 7.9 | 7.9 min |
| model_mc | 2 | about 7.6 | 3.9 min (ss_cold) |
| flow | 1 | 0.6 | 0.6 min |
| ctrl_tb | 1 | 0.3 | 0.3 min |
| planted faults | 3 | 572 s of the run's wall time | |

The whole `.ci/run` of a270f12 took 41.1 minutes on 8 cores and 238.8 CPU
minutes (14,274.5 s user and 53.4 s system from GNU time, empty HOME,
nothing else on the machine). The run of 3bac768 took 54.2 minutes and
320.0 CPU minutes on the same machine, and the run of 11dd328, with only
the power stage drawn, 206.7 CPU minutes and 37.8 minutes on the machine of
the review of the built specification and 507.1 CPU minutes and 79.9
minutes on the machine of 80fc083. All stand against 200 CPU minutes, 30
minutes and 10 minutes a run (`ci_time` in `signoff/pending`).

Machines, and one machine from day to day, differ more than a change does,
so a change is judged by counts and by paired runs. The phase generator's
cheaper clock (bf3c6c5) was judged by the conv and iq decks of 6486e70 and
bf3c6c5 run side by side on this machine. At tt and 3.3 V a skip edge
costs 178.4 accepted time points at 1 mA and 143.1 at 0.1 mA against 185.4
and 150.0, a fire edge 503.7 against 509.4, and the 1 mA run takes 75,566
Newton iterations against 77,751, in 154.9 s against 165.0 s of CPU time
(221.7 against 236.4 s at 0.1 mA, 477.1 against 516.0 s for iq). That is
6 to 8 % of CPU time, while the CI run fell by 25 %, so most of the fall
from 320.0 to 238.8 CPU minutes is the machine and not the change. reltol
1e-4 is needed for the comparator's accuracy (design failures, section 5),
so the cost comes down through fewer devices and fewer events at an edge.

## 3 Use

On a fresh clone two commands do all the set-up. Each builds the drawn power
stage and the controller netlist first, as every simulating target does.

```
make typ     # whole converter at tt, 3.3 V, 1 mA: mean output, ripple, efficiency, input current
make test    # what CI runs: the project's own tests, then the whole sign-off
```

The other commands are listed in the table below.

| Command | What it runs |
|---|---|
| `make typ LOAD=0.1m VIN=3.0` | The same run at another load, from no load to 2 mA, or input voltage. The run is as long as its fire intervals need, about 24 us of converter at no load. |
| `make corners` | The conv bench at all five corners, at 3.0 and 3.6 V, 0.1 and 1 mA |
| `make iq-corners` | The no-load input current at all five corners, each at its own input voltage, outside CI, in `build/iq_corners` |
| `make iq_split CORNER=tt` | The no-load current split by block: each block's static current and charge per skip edge, booked to VIN |
| `make mc` | Comparator and divider offset, 40 fixed-seed mismatch samples at tt |
| `make blocks CORNER=tt` | Every block bench at one corner, printed to `build/blocks/CORNER.txt` |
| `make BENCH CORNER=ss_cold` | One block bench (`pwr_plates`, `divstep`, `sup_release`, ...) at one corner |
| `make crossings` | Block benches where the ranges cross (`signoff/crossings.toml`), outside CI |
| `make layout` | The drawn power stage, comparator and divider, `build/layout/*.gds`; `make layout-plot` redraws `doc/power_layout.png`, `doc/cmp_layout.png` and `doc/divider_layout.png` |
| `make area` | The converter's area by block, drawn or estimated, against 1 mm2 |
| `make model` | The model against the transistors at the five corners, then the model's long records (load sweep, 1 ms of load steps, line steps) in `build/model` |
| `make model-mc` | The model's 1000-draw Monte Carlo at 3.0 V and the slow corners |
| `make ctrl-tb` | The controller's bench around the model and its reset test, in Icarus |
| `make flow` | The controller through the stock OpenROAD flow, routed and timed at the slow and fast corners |
| `make datasheet` | The datasheet's plots and `doc/datasheet_tables.rst` from a sign-off run (`SIGNOFF_RUN`, by default `build/signoff/cuyama`), the model runs in `build/model` and the no-load runs in `build/iq_corners`, each made first where it is absent. `SIGNOFF_LABEL`, `MODEL_LABEL`, `RECORDS_LABEL` and `IQ_LABEL` name the runs on the plots and tables. |

A conv run starts VOUT 3 mV above the comparator's trip point, and its window
opens at the first fire after 50 ns, one the loop decides from VOUT drawn
down to the trip. The window holds ten fire intervals where ten fit in
1.6 us, else the largest even count that does, and never fewer than two. The
run lasts for that count plus 1.2 intervals of the largest charge a fire can
move, 2 C (VIN - 2 VOUT), over the load. The deck states this rule once and
writes the count and the start for the measurement (`scripts/convmeas.py`),
which takes its window between equal levels of VOUT just before two fires.

CI (`.ci/run`) installs what it needs, checks the tools, calls `make test` and
prints `signoff/pending`. Other runs are cut to what their rows read: the
offset bench finds each trip in eight strobes, startup stops 0.6 us after
VOUT first reaches 1.14 V, force measures from 0.5 to 1 us and iq, which
starts at the trip, stops 100 ns after its second fire. The converter benches cap the time step at 1 ns.
`doc/failures.rst` gives the check of each cut and the tolerance changes that
were tried and not kept.

## 4 Tools

The project needs the tools below on the PATH, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| `signoff` | Sign-off of every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that rows listed in `signoff/pending` are still open. |
| ngspice 45 | Every bench |
| Yosys (with read_slang) | Synthesis of the controller |
| Icarus Verilog | The model, the controller's bench and reset test, and its decision-rule test |
| Python 3 with pytest | Measurement code, netlist writer and their tests |
| Magic, netgen, KLayout | The drawn power stage, comparator and divider, their DRC, LVS and extraction (through `signoff`) and their pictures |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | The controller's place and route and its timing |
| Verilator | Checked by CI, used by no bench |

## 5 Status

Every row that is not met and every part that is not built yet is listed in
`signoff/pending` with its reason. The datasheet is `doc/datasheet.rst`. The
design review of the plan and its cover are in `doc/design_review.rst`, the
block bench results in `doc/blocks.rst`, the model in `doc/model.rst`, and the
design failures met so far in `doc/failures.rst`.
