# Passives from the kit's Magic generators: rppd, rsil, cap_cmim, substrate tap

All fixes are in `tech/magic/patches/20-passives.patch` (applied after `10-npn13g2.patch` by
`tech/magic/mktech.sh`); `tech/gdsfix/passives.py` changes nothing. Measured with Magic 8.3.629,
netgen 1.5.321, KLayout 0.30.8, ngspice 45, kit ihp-sg13g2 0.3.0.

Settings to use: `sg13g2::rppd w 1 l L guard 0 bar 1 vias 0`, `sg13g2::rsil w W l L guard 0 bar 1 vias 0`,
`sg13g2::cap_cmim w W l L`, substrate tap `box ...; sg13g2::subconn_draw` (box >= 0.16 um).
`guard 1` (rsil: EXTB.c) stays unused. `vias 1` is DRC-clean for w=1u but adds Via1/Metal2 that the kit
PCell does not have (XOR lists Metal1/Via1/Metal2 as cell-only).

## Magic session order (two Magic defects, not fixable in the tech files)
- In one session, `gds write` BEFORE `extract all` makes extraction lose the rppd and rsil devices
  (no `device` line in the .ext; seen with the kit's own tech too). Extract first, or in a fresh session.
- A second `bloat-all` of the same Magic type in one cifoutput style yields nothing (see rppd below);
  the facts file's "gds write after drc check drops pSD/EXTBlock" is probably the same defect.

## rppd
- cifout EXTBLOCK (style gdsii, and the drc style's `res_extblock`): `pres` taken out of `bloat-all`
  and drawn with two `bloat-or` lines. Why: PSD already does `bloat-all pres poly`; the second
  `bloat-all pres` outputs nothing, so rppd had no EXTBlock and KLayout LVS extracted no resistor.
  The two `bloat-or` give the kit PCell's EXTBlock exactly: SalBlock (body + 0.2 sideways) united with
  pSD (poly + 0.18; poly head 0.43, so 0.61 past the body).
- res.tcl `res_device`: with `bar 1` (ContBar, as the kit PCell draws) paint Metal1 over the bar by
  0.05 along it and `bar_metal_end` across it (new key in `rppd_draw`: 0.07; others default to 0.05).
  Why: the generator gave Metal1 only along the bar, hence CntB.h1 with `bar 1`; square contacts
  (`bar 0`) were clean but differ from the PCell on Cont.

## rsil
- Same res.tcl change (ContBar Metal1, 0.05 all round as the kit PCell rsil). EXTBlock was already right.

## cap_cmim
- cifout MIMCC: `squares` instead of `squares-grid` (same 0.36 border, 0.42 vias, 0.84 space): the
  kit PCell centres the Vmim array in MIM; squares-grid put it on a global grid (3x3 instead of 4x4 at 5u).
- cap.tcl `cap_cmim_draw`: `cap_surround 0` (was 0.2), so the Vmim area is the whole MIM as in the PCell.
- cifout new layer MET6PLATE (126/0) = Vmim array grown by 0.42 (TV1.d), ORed with TopMetal1: the PCell's
  TopMetal1 is exactly that and overhangs MIM by 0.02 (5u) / 0.04 (10u).
- Remaining difference: Magic's TopMetal1 also covers all of MIM (mimcc contains metal6). Equal to the
  PCell only when the array reaches the MIM edge: w, l in [1.26n - 0.12, 1.26n] um (5.0, 6.2-6.3,
  7.44-7.56, 8.7-8.82, 10.0 ...). At 7u TopMetal1 differs by 9.31 um2 (Magic larger, clean). Not removed
  in GDS on purpose: a Magic metal6 wire ending on the MIM would then be cut off from the plate.
- cap_rfcmim also gets the centred array (MIMCC rule is shared); not tested.

## Substrate tap
- `sg13g2::subconn_draw` on a box gives psc + psd (Activ, pSD, Cont, Metal1). No change needed:
  run_drc.py clean; KLayout LVS sees it as `ptap` (pwell tie); Magic's default extract style puts `*psd`
  in the substrate, so the resistors' third terminal comes out on the tap's net in both extractions.
  (Magic extract style `ngspice(lvs)` would disconnect ptap and make ptap1 devices: not used.)

## Netlist forms
- netgen (kit setup, Magic's `ext2spice lvs` output): `XR1 a b sub rppd w=1u l=4u`, same for `rsil`:
  THREE pins (Magic rsubcircuit, kit model `.subckt rppd 1 2 bn`). A 2-pin line gives port errors.
  `XC1 a b cap_cmim w=5u l=5u`.
- KLayout run_lvs.py: `R1 a b sub rppd w=1u l=4u`, `C1 a b cap_cmim w=5u l=5u` (R/C letters).

## Results (patches 10 + 20, each bench = device + pins + subconn_draw tap)

| bench | run_drc.py items | KLayout LVS | netgen | XOR vs PCell (masks) | ngspice R typ / wcs / bcs |
|---|---|---|---|---|---|
| rppd w1 l1.2 | 0 | PASS | match | equal | 378.3 / 409.1 / 347.5 ohm |
| rppd w1 l4 | 0 | PASS | match | equal | 1097.7 / 1200.4 / 994.9 |
| rppd w1 l6 | 0 | PASS | match | equal | 1611.5 / 1765.7 / 1457.4 |
| rsil w1 l1 | 0 | PASS | match | equal | 15.86 / 16.82 / 14.90 |
| rsil w2 l2 | 0 | PASS | match | equal | 11.43 / 12.40 / 10.46 |
| cmim 5x5 | 0 | PASS | match | equal | - |
| cmim 10x10 | 0 | PASS | match | equal | - |

XOR note: TEXT 63/0 differs for rppd/rsil (the PCell writes `rppd r=...`; Magic nothing). It is an
annotation: the kit's LVS rules for rppd/rsil/cmim do not read 63/0. tech/device_xor.py counts it;
it needs a REASONS entry for `('rppd', (63, 0))` and `('rsil', (63, 0))`. Pin (x/2) and label (x/25)
layers differ as expected (not masks).

ngspice: Magic's flat line `X0 A B VSS rppd l=4u w=1u` simulates as-is with `.lib cornerRES.lib res_typ`
(PCell's own figure: 1103.8 ohm at l=4u; rsil 15.9 / 11.5). But the extracted C lines hang on the
resistor-body node (e.g. `tb_rppd_l4_d/a_n100_n400#`), which has no DC path: ngspice reports a singular
matrix and gets the operating point only by its transient-op fallback. Add `.option rshunt=1e12` (tested:
no warnings, same R). The model already adds its own
substrate capacitance (`postsim=0`), so those body caps double-count anyway.

## Commands
```
export PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
sh tech/magic/mktech.sh build/mag
magic -dnull -noconsole -rcfile build/mag/ihp-sg13g2.magicrc tb.tcl   # per bench: gencell, top-level
     # paint+label+port A/B (VSS on the tap), writeall force, extract all, ext2spice lvs -o X_lvs.spice,
     # ext2spice default/hierarchy off/cthresh 0 -o X_sim.spice, THEN gds write X.gds
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=X.gds --topcell=X --run_dir=drc_X --no_density
grep -c '<item>' drc_X/*_full.lyrdb
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=X.gds --netlist=X_ref.cir --topcell=X --run_dir=lvs_X --run_mode=deep | grep 'Comparison mode'
netgen -batch lvs "X_lvs.spice X" "X_ref_ng.spice X" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl X.out
     # pass = "Circuits match uniquely" and no "property errors"/"port errors" in X.out
$PYTHON_EXE tech/device_xor.py X.gds <rppd_xxxx cell> rppd --align=128/0 w=1u l=4u    # cmim: --align=36/0
```
Negative checks done: l=5u in the reference gives KLayout `FAIL` and netgen property error (l 22%).
