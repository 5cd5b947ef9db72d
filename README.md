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
| power | `ip/power.spice` | sg13_hv, cap_cmim | Two units of S1 to S4 with final drivers, 60 pF flying capacitor each |
| phasegen | `ip/phasegen.spice` | sg13_hv | Double-edge toggle, break-before-make phases, pre-drivers |
| lvlsh | `ip/lvlsh.spice` | sg13_hv, sg13_lv, rhigh, cap_cmim | CLKP pulse, FIRE up-shifter, supervisor (V_on and overvoltage) |
| cmp | `ip/cmp.spice` | sg13_lv, rhigh, cap_cmim | Preamplifier, StrongARM latch and SR latch |
| divider | `ip/divider.spice` | rhigh, cap_cmim | Compensated 4/5 feedback divider |
| ctrl | `ip/ctrl.spice` | sg13g2_stdcell | Pulse-skipping decision, generated from `rtl/ctrl.sv` |
| cout | `ip/cout.spice` | sg13_hv, cap_cmim | 5.35 nF output capacitor (tt), hv MOS of 240 repeated cells under MIM |

## 2 Results

The output capacitor was rebuilt from repeated cells at commit 40308f6, which
took the ripple at tt, 3.3 V and 1 mA from 48.3 to 21.3 mV and put the mean
output of the converter runs at 1.1985 to 1.2130 V and their ripple at 12.5 to
27.9 mV (19 of 21 conv runs of a sign-off run of 40308f6 that was not run to
its end, schematics). `signoff/pending` gives the state of each open row from
that run. The table below is still the earlier run. Its figures come from one
`signoff run` of the whole configuration on
commit 077eb54, on the schematics (kit devices with junction areas and
estimated wire loads, no layout extracted yet). Rows that are not met, or that
could not be measured, are listed in `signoff/pending` with their reasons.

The rows of the specification are summarised in the table below.

| Row | Limit | Figure, schematic | Status |
|---|---|---|---|
| typ_vout (tt, 3.3 V, 1 mA) | 1.14 to 1.26 V | 1.2045 V | met |
| vout_mean (0.1 and 1 mA, 3.0 and 3.6 V) | 1.14 to 1.26 V | 1.1945 to 1.2127 V in 16 of 20 runs | open: 4 runs at 0.1 mA stop in ngspice |
| ripple (same runs) | 80 mV or less | 25.4 to 70.7 mV in 16 of 20 runs | open: the same 4 runs |
| eff_3v6 (1 mA, 3.6 V) | 50 % or more | 60.4 to 61.0 % | met |
| force_2ma (3.0 V, 2 mA, forced) | 1.14 V or more | 1.222 V (ss_hot) to 1.290 V (ff_cold) | met |
| startup_time (1.2 kohm) | 10 us or less | 1.17 to 1.62 us at four corners | open: the ff_cold run stops in ngspice |
| startup_peak | 1.32 V or less | 1.228 to 1.258 V at four corners | open: the same run |
| cmp_offset (40 samples, mean +/- 3 sigma) | +/-15 mV | tt -11.4 to +11.8 mV, ff_hot -21.0 to +20.8 mV | open: missed at ff_hot, 27 of 200 samples stop in ngspice |
| iq_noload (tt) | 50 uA or less | 18.9 uA over two fire intervals (16.8 us) | met |
| step_vout (0.1 to 1 mA steps) | 1.14 to 1.26 V | 1.179 to 1.2657 V | open: 1.2657 V at ff_cold |
| model_err, ctrl_bench, ctrl_reset, flow rows | see specification | not built yet | open |
| eff_3v0_typ (stretch, tt, 3.0 V, 1 mA) | 65 % or more | 71.0 % | met |
| model_yield (stretch) | 99.7 % or more | not built yet | open |

At 1 mA the converter fires one phase pair every 4 to 5 clock edges (12 to 15
fire intervals in 1.0 to 1.9 us). Bursts are one fire long at tt and the fast
corners and two fires long at the slow corners at 3.0 V, as the slow transfer
leaves the first sample low.

## 3 Use

The converter runs are made with these commands.

| Command | What it runs |
|---|---|
| `make typ` | Whole converter at tt, 3.3 V, 1 mA: mean output, ripple, efficiency, input current. `make typ LOAD=0.1m` runs the light load. |
| `make corners` | The conv bench at all five corners, at 3.0 and 3.6 V, 0.1 and 1 mA |
| `make mc` | Comparator and divider offset, 40 fixed-seed mismatch samples at tt |
| `make blocks CORNER=tt` | Every block bench at one corner, printed to `build/blocks/CORNER.txt` |
| `make BENCH CORNER=ss_cold` | One block bench (`pwr_plates`, `divstep`, `sup_release`, ...) at one corner |
| `make test` | The project's own tests, then `signoff run signoff/cuyama.toml` |
| `make layout`, `make model`, `make flow`, `make datasheet` | Not built yet; each fails with a message |

CI (`.ci/run`) installs what it needs, checks the tools, calls `make test` and
prints `signoff/pending`. The run of commit 077eb54 took 107 minutes on 8
cores (669 CPU minutes) and that of 370263d 56.6 minutes, far above the 30
minutes aimed at. Light-load conv runs now average over an even four fire
intervals in place of ten. The startup and
step decks of that run read `.meas` results in `.control`, which ngspice keeps
out of reach, so they did not print `t_up_us` and `vout_ext` and ran twice; the
figures for those rows above are the `.meas` lines of that run. Both decks now
measure in the control block, and the no-load run stops after one interval.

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
| OpenROAD, Verilator, Magic, netgen, KLayout | Checked by CI for the flow and layout, which are not built yet |

## 5 Status

Every row that is not met and every part that is not built yet is listed in
`signoff/pending` with its reason. The design review of the plan and its cover
are in `doc/design_review.rst`, the block bench results in `doc/blocks.rst`,
and the design failures met so far in `doc/failures.rst`.
