# Device fidelity

## npn13G2

Goal: `magic::gencell sg13g2::npn13g2 NAME nx N` written to GDS by Magic, then fixed by
`tech/gdsfix/npn13g2.py`, equals the kit's KLayout PCell SG13_dev/npn13G2 (same Nx), is clean
in the kit DRC, is recognised by the kit KLayout LVS, and extracts in Magic for netgen and ngspice.

Changes in `tech/magic/patches/10-npn13g2.patch` (copy of the kit's libs.tech/magic):
- bjt.tcl, base cell: geometry mirrored in y. The kit's Magic drawing was the mirror image of the
  kit PCell (collector on top in the PCell), which is also why B and C labels came out swapped.
  Collector metal1 in the base cell 1.02..1.25 um.
- bjt.tcl, device: p+ guard ring (Activ+pSD) with no contacts and no metal, at the PCell's place
  (the kit's Magic ring was 0.04 um off and had contacts/metal the PCell lacks). C/B/E strips at
  the PCell's sizes (collector 1.01..1.25 for Nx=1, 1.02..1.46 for Nx>1; E pin 0.18 narrower than
  Metal2). C, B, E and `Ae=N*1*0.07*0.90` as sticky labels on `comment`.
- cifout (style gdsii): no nBuLay under gec devices; labels on `comment` go to TEXT 63/0 (the
  kit DRC finds the device by `npn13G2` and `E` texts, and `E` over Metal2.pin); HeatTrans for
  gec (EmWind + 0.05); collector contact drawn as one bar, not square cuts.
- extract.tech: device name `npn13G2` (netgen class and ngspice subcircuit spelling); le/we
  exchanged (Magic gave le=70n we=0.9u).
- tech (connect): `gec *m1`, so the emitter is connected to its metal1 (it floated).

Changes in `tech/gdsfix/npn13g2.py` (Magic's CIF rules only see a cell's own paint; the
emitter is in the subcell `npn13g2_base`, so the device cell cannot derive these):
- TRANS = guard ring's inside less 0.2 um (one box in the device cell; base-cell pieces removed).
- pSD = guard ring +-0.2 um (Magic's generic tap rule gave +-0.03).
- nSD.block slivers (40 nm) that Magic adds between neighbouring emitters are removed.

Proof (Nx = 1, 2, 4, all measured): XOR equal on every mask layer and on TEXT 63/0 strings
(pins 8/2, 10/2 equal too), run_drc.py --no_density 0 items, run_lvs.py deep
`Comparison mode: PASS` against `Q1 C B E sub! npn13G2 Nx=N le=900n we=70n` (KLayout extracts
`Q$1 C B E $4 npn13G2 we=70n le=900n Nx=N`; substrate is a floating node), netgen
"Circuits match uniquely".

    export PDK=ihp-sg13g2
    sh tech/magic/mktech.sh build/magic
    magic -dnull -noconsole -rcfile build/magic/ihp-sg13g2.magicrc gen.tcl   # test cell, see below
    # apply tech/gdsfix/*.py fix(layout), write build/tnpnN_fix.gds
    $PYTHON_EXE tech/device_xor.py build/tnpnN_fix.gds <device cell> npn13G2 --align=33/0 Nx=N
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/tnpnN_fix.gds \
        --topcell=tnpnN --run_dir=build/drc --no_density            # count <item> in *_full.lyrdb
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/tnpnN_fix.gds \
        --netlist=ref.cdl --topcell=tnpnN --run_dir=build/lvs --run_mode=deep
    netgen -batch lvs "tnpnN_lvs.spice tnpnN" "sch.spice tnpnN" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl out.txt

Test cell gen.tcl: `load T; sg13g2::npn13g2_base_generate; load T; box 0 0 0 0;
magic::gencell sg13g2::npn13g2 q1 nx N; load T`, metal1/metal2 pads with `label C|B|E c m1|m2;
port make K` on the strips, `writeall force; gds write T.gds`. Call `npn13g2_base_generate` first:
otherwise the generator returns to the wrong cell and the instance is lost.

Known limits:
- Magic extracts one `npn13G2 we=70n le=0.9u` per emitter (one per base cell). The kit's netgen
  setup merges parallel npn13G2 adding `we` and ignores Nx, so write the schematic as N parallel
  Nx=1 devices (a single `Nx=2 we=0.07u` device matches with a `we` property error).
- Simulation netlist (`extract do resistance; extract all; extresist all; ext2spice extresist on;
  ext2spice cthresh 0; ext2spice`): `X0 C B E w_0_0# npn13G2 we=70n le=0.9u` plus C0..C5; pin order
  c b e bn is the kit model's `.subckt npn13G2 c b e bn`; ngspice runs it with
  `.lib cornerHBT.lib hbt_typ` (Nx=1: Ic 0.59 mA at Vbe 0.85 V, Vce 1.2 V). No .subckt wrapper.
- TEXT 63/0: same strings as the PCell, not the same positions (`npn13G2` once per emitter).
