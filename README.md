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
| cout | `ip/cout.spice` | sg13_hv, cap_cmim | 5.2 nF output capacitor (tt), hv MOS under MIM |

## 2 Results

RESULTS_TABLE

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
prints `signoff/pending`.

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
