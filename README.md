# Idivex

A bipolar current-mode-logic (CML) cell library for the IHP SG13G2 kit, built
from npn13G2, rppd, rsil and cap_cmim. Its purpose: an extracted, side-by-side
comparison of rival master-slave CML divide-by-2 cells for single-event upset
tolerance per unit of silicon, rerunnable whenever a device size changes.

Every cell is a hand-placed Magic layout made by a Tcl script, checked in the
kit's own DRC and LVS, extracted with parasitics and simulated in ngspice at
typical and slow corners.

## Set-up

The tools (magic, netgen, klayout, ngspice, tclsh, patch) are on PATH, the kit
is in `$PDK_ROOT/ihp-sg13g2`, and `$PYTHON_EXE` is the Python with the klayout
module that the kit's run_drc.py and run_lvs.py need. Then:

    make          # builds every cell and view, runs the benches, writes reports/
    make test     # the CI check: rebuilds from source, ends with "N passed, N failed"

## The row pitch

Stated once in `tcl/pitch.tcl`; `make` rewrites this table from it and from
the cells' measured supply current.

<!-- pitch:begin -->
| item | value | why |
|---|---|---|
| supply | VCC - VEE = 3.0 V, +-10 %; substrate on VEE | two-level CML stack: at 3.3 V each npn13G2 sees about 1 V VCE, under BVCEO 1.4 V min |
| row height | 18.48 um = 44 x 0.42 um | one npn13G2 guard ring (6.21 um) with its 1.21 um keep-out, a resistor band, the bias track and two rails |
| cell width | multiple of 0.48 um (site IdivexSite) | Metal2 vertical routing pitch |
| VCC / VEE rails | metal1 (Metal1), 2.52 um wide, centred on the row edges, shared with the flipped row | see rail current below |
| straps | vertical, every 15.36 um | sets the rail current |
| rail current | 2 rows x 0.16 mA/um x 15.36/2 um = 2.46 mA at a strap, limit 2.52 um x 1.0 mA/um = 2.52 mA | design limit 0.16 mA per um of row; worst measured cell 0.158 mA/um (idx_tail, typ, RC-extracted) |
| bias track | metal3 (Metal3, thicker than Metal1), 0.84 um wide, centred at y = 3.36 um in every row cell | own track, never a rail |
| taps | idx_tap (2.88 um) at each row end, at most 40.32 um apart; every cell with devices also ties the substrate to VEE under its VEE rail | substrate at VEE next to every device |
<!-- pitch:end -->

## Layout of the repository

| where | what |
|---|---|
| `tcl/pitch.tcl` | the pitch: row height, rails, bias track, taps, supply |
| `tcl/sizes.tcl` | every device size of every cell, with the kit's limits |
| `tcl/flow.tcl` | the tool chain: Magic batch, GDS out and fix-up, Magic and KLayout DRC, extraction, netgen and KLayout LVS, LEF, ngspice at a corner |
| `tcl/layout.tcl` | drawing procs for Magic: rails, bias track, pins, device placement |
| `cells/CELL/` | `layout.tcl` (Magic), `CELL.spice` (hand-written schematic), `bench.tcl` (DC test), `mag/` (the .mag the script makes) |
| `tech/` | the project's fixes to the kit's Magic set-up (patches) and to Magic's GDS (`gdsfix/`), the device XOR against the kit's PCells; see `tech/DEVICES.md` |
| `tests/` | damaged copies and the abutment array |
| `reports/` | tables written by `make` |

## What `make test` checks

For every cell: the layout script runs (Magic), GDS is written and fixed up,
Magic DRC is 0 and the kit's `run_drc.py --no_density` reports 0 items, Magic
extraction matches the hand-written schematic in netgen and the GDS passes the
kit's `run_lvs.py --run_mode=deep` (verdict read from its printed
`Comparison mode`, never its exit code), the LEF is written, the DC test runs
in ngspice on the RC-extracted netlist at typ and slow, and the committed
`cells/CELL/mag/*.mag` and `lef/CELL.lef` equal the regenerated ones. Then:

| check | what must hold |
|---|---|
| `tests/xor.tcl` | every device cell (npn13G2, rppd, rsil) as our flow writes it equals the kit's KLayout PCell of the same parameters on every mask layer |
| `tests/array.tcl` | every row cell abutted between tap cells in a normal and a flipped row: `run_drc.py` 0 items |
| `tests/pitch.tcl` | the rail current at the strap pitch, with the measured cell currents, stays in the Metal1 limit; README shows the current table |
| `tests/damage.tcl drc` | a copy with a 0.10 um Metal1 gap must be reported by `run_drc.py` (M1.b) |
| `tests/damage.tcl lvs` | a copy of the load pair with its only output contact erased must fail netgen and KLayout LVS |
| `tests/damage.tcl swap`, `cut` | a latch with D and CK swapped, and a latch with its SP node cut, must each fail netgen and KLayout LVS; `control`: an undamaged copy through the same steps passes |
| `tests/nokit.tcl` | no library cell equals any cell of the kit's standard-cell or IO library on Activ, GatPoly and Metal1 (XOR); `--selftest` plants a copy of sg13g2_inv_1 and must be caught |
| `tests/badinput.tcl` | Nx=11, Nx=0, a too narrow rppd or rsil, a negative length, PDK_ROOT unset, a missing tool, an unknown cell: one line naming the value and range, exit 1, no view touched |

`IDX_SIZES="CELL NAME VALUE ..."` overrides sizes for one run, e.g.
`IDX_SIZES="idx_tail nx 2" make` (a size sweep without editing the file).

## Cells

| cell | what | bench (ngspice on the RC-extracted netlist, typ and slow) |
|---|---|---|
| idx_tap | substrate tie to VEE under the VEE rail | - |
| idx_fill_1, idx_fill_4 | fill, 1 and 4 tracks: rails and bias track | - |
| idx_rload | rppd load pair (VCC to OP/ON) | 1 mA drawn from each output at 3.0 V: R within 10 % of 200 ohm (typ), 20 % (slow); the two within 1 % |
| idx_tail | npn13G2 tail source, rsil degeneration, base on the bias track | base from a replica reference (ideal 1.5 mA into a diode-connected npn13G2 with the same rsil, kit models), T at VCC - 1.7 V, VCC 2.7/3.0/3.3 V: I(T) within 10 % of 1.5 mA |
| idx_pair | differential pair with joined emitters: the latch's pass, storage and clock pairs | tested inside idx_latch |
| idx_latch | CML latch: the first paper's master stage (Fig. 8): idx_tail and an idx_pair (clock pair) placed, the pass and storage npn13G2 and the rppd loads (idx_rload's sizes) drawn in the cell for a small output capacitance (see below) | 5 GHz clock, 10 fF loads: tracks D while CK is high, holds while CK is low (Q - QN beyond 0.2 V), swing 0.26..0.34 V (300 mV stated), CK to Q under 30 ps |
| idx_efbuf | emitter-follower pair with rppd sinks: shifts a CML pair down one VBE | levels, shift 0.75..1.00 V, swing >= 0.28 V at VCC 2.7/3.0/3.3 V, follower VCE < 1.4 V at 3.3 V, delay with 20 fF |
| idx_bias | bias reference: diode-connected npn13G2 with the tail's rsil, fed from VCC by rppd, on the bias track | drives an extracted idx_tail: I(T) within 5 % of 1.5 mA at typ 3.0 V and within 25 % over typ/slow and VCC 2.7..3.3 V (a resistor-fed reference follows the supply: +-15 % from +-10 % VCC alone); V(BIAS) reported |

All signal pins are Metal2 stubs in the pin band. Stubs, tracks and device
wires that carry a whole tail current (1.5 mA DC in a held latch) are
0.84 um of Metal2/3/4 (2 mA/um), 2 x 2 via arrays (0.4 mA a cut), 1.6 um
Metal1 (1 mA/um); wires that carry only a base current are 0.3-0.42 um.

The latch is drawn for its output capacitance, which sets the divider's
speed: the four upper npn13G2 in a row, pass-storage-storage-pass (rings
0.24 um apart), so that each output joins two neighbouring collectors; one
1.6 um Metal1 bar over those two collectors, with the load rppd standing on
it, is the whole DC path of Q (no via, no upper metal); the cross-coupled
bases and the Q/QN pins are base-current Metal2 lines; SS runs on Metal4
below the devices, clear of the bias track (on Metal3 beside it, it had
5.5 fF to BIAS and cost the divider 8 GHz). The clock pair and tail source
are the idx_pair and idx_tail cells, right of the drawn devices.

## Results

`reports/cells.md` (written by `make`) lists each cell's size, DRC items, LVS
verdicts and DC test figures at typ and slow from the RC-extracted netlist.

## The divide-by-2 (idx_div2)

Two idx_latch (master mirrored, slave), the output buffer idx_efbuf on the
master's output between them, idx_bias and two taps: 153.60 x 18.48 um. The
four cross nets run on 0.3 um Metal5 tracks 1.75 um apart over the pin band
(no complementary pair on neighbouring tracks); the clocks, which only the
clock source drives, on Metal5 over the devices, away from them.
Sizing for SG13G2: one emitter (Nx=1) per transistor at 1.5 mA, about 55 %
of the current of peak fT (2.7 mA for Nx=1, typ, in the kit model as measured in the shared kit notes), which keeps
the slow corner (hbt_wcs) clear of the high-current fT roll-off; swing
300 mV (R_L = 200 ohm rppd: about 12 kT/q, enough to switch a pair fully and
hold a margin against the next stage's offset); load: the next latch's pass
pair and the buffer's follower bases, carried on narrow base-current stubs.
Supply 3.0 V and the clock common mode at VCC - 1.25 V keep every terminal
VCE at most 1.325 V (slow, 3.0 V; RC-extracted) under BVCEO 1.4 V at all
corners and +10 % supply (`tclsh tcl/divider.tcl opcheck idx_div2`).

Measured by `make` (`reports/divider.md` says how; each figure is rerun by
`tclsh tcl/divider.tcl toggle|figures idx_div2 typ|slow ext|sch` and
`tclsh tcl/dfrbp.tcl typ|slow`):

<!-- divider:begin -->
| idx_div2 | netlist | corner | OUTP swing (V) | tail current (mA) | CK to OUT delay (ps) | max toggle (GHz) | self-oscillation (GHz) | power (mW) | energy per output cycle at max toggle (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| | RC-extracted | typ | 0.323 | 1.296-1.813 | 11.5 | 50 | 15.3 | 19.39 | 776 | 3353.01 |
| | RC-extracted | slow | 0.313 | 1.169-1.620 | 13.2 | 42 | 13.4 | 17.53 | 835 | 3353.01 |
| | schematic | typ | 0.324 | - | 6.9 | 98 | 32.6 | 19.39 | 396 | 3353.01 |
| | schematic | slow | 0.32 | - | 8.1 | 80 | 27.1 | 17.53 | 438 | 3353.01 |

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 3353.01 | 50 | 19.39 | 776 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 3353.01 | 42 | 17.53 | 835 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes: total capacitance on the busiest nodes of the extracted divider (M/Q.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| node (RC-extracted) | capacitance (fF) |
|---|---|
| BIAS | 35.8 |
| S/DN | 27.5 |
| M/D | 23.4 |
| S/Q | 22.9 |
| CKN | 22.9 |
| S/D | 21.7 |
| CK | 21.5 |
| S/PASS/E | 10.1 |
| M/PASS/E | 9.9 |
| M/CLK/C2 | 6.5 |

Operating point: worst terminal VCE 1.325 V (XM/XCLK/XQ2/Xnpn13g2_base_0/X0, slow VCC=3.00) against BVCEO 1.4 V; every device and corner in build/idx_div2/div/opcheck.txt.
<!-- divider:end -->

## Timing views

`lib/idivex_typ_3p00V_27C.lib` and `lib/idivex_slow_3p00V_27C.lib` are
characterised by `tcl/liberty.tcl` from ngspice runs of the RC-extracted
netlists (each file's header says how every table was measured);
`verilog/idivex.v` carries specify delays from the typical Liberty
(`tcl/verilog.tcl`; compile with `-DIDX_SLOW` for the slow values). After a
size change, `make` rebuilds the cells, re-extracts them and rewrites both
Liberty files and the Verilog. `make test` runs the Verilog models in Icarus
(`tests/verilog.tcl`: the divider model divides, the latch tracks and holds)
and OpenSTA on both Liberty files (`tests/sta.tcl`, report in
`reports/sta.txt`), re-simulates one arc of each logic cell (latch CK->Q, buffer INP->OUTP,
divider CK->OUTP) on the extracted netlist against both tables within 10 %
(`tests/libcheck.tcl`; a copy with the latch delay halved must fail), and checks `lef/idivex.lef` (site and every
macro) against a rewrite.

## Kit defects we work around

Found on this machine and listed in `tech/DEVICES.md` and
`tech/DEVICES-passives.md`, each with its fix and proof: the kit's Magic
npn13G2 is mirrored against its PCell (B and C swapped), floats its emitter in
extraction and misses layers the kit's DRC and LVS need; Magic's rppd had no
EXTBlock; bar contacts of rppd/rsil are lost when Magic reloads a saved cell
(its MASKHINTS property is saved empty; `tcl/flow.tcl` restores it); Magic's
`extresist` adds the resistor heads that the kit's models already include
(removed in the RC netlist). We rely on `../shared/notes/sg13g2-facts.md` for:
GDS written in a fresh Magic session, `PDK=ihp-sg13g2` for ngspice's
`.spiceinit`, the netgen `npn13G2` spelling and `run_lvs.py`'s exit code.

## Changing a size

Edit the value in `tcl/sizes.tcl` (and the matching line of the cell's
hand-written schematic) and run `make`: the cell's layout, views and checks,
and those of every cell that uses it, are rebuilt.
