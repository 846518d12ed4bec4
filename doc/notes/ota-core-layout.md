# OTA core layout

## 1 Design

The core is drawn by a Magic script, `layout/ota_core.tcl`, from the kit's own MOS, MIM and poly resistor generators. `make layout` runs it in an emptied `build/layout/` and writes `ota_core.gds` with one `.mag` for each generated device, then adds EXTBlock over every resistor body, which Magic leaves out. The script places every device by the centre of its Activ and wires it with three metals: the generator's Metal1 strips and gate pads, horizontal Metal2 tracks over the Activ of each row, and vertical Metal3 columns between rows. The capacitors add Metal4, Metal5 and TopMetal1 at their plates. In the `rfc_ota` and `sc_cmfb` sections the w, l and ng of each device, as the netlist gives them, are variables at the top of the section, with its number of units where it is split. The `icmfb` section reads them, with the nets of every terminal, from `spice/icmfb.spice` itself. Each row takes its finger width from them, and the script stops if a Metal2 track of a row misses its strips, as it would after a large cut in finger width.

The cell is 106.4 um wide and 249.2 um high, and the sign-off tool gives its area as 26519 um2. It holds `rfc_ota` and `sc_cmfb` at their netlists of commit 231f20a, which references the output common-mode control to VSS and shortens the NMOS halves of the transfer switches to 0.13 um, and `icmfb` at its netlist of commit ddbb1dc, which updates the input correction once a cycle by a charge transfer against the summing nodes' own reset level. `icmfb` takes the lower 117 um of the cell, most of it for its nine capacitors (4.05 pF in all) and its two 71.5 um load resistors. The lower left corner is at the origin. The picture `doc/ota_core_layout.png` is written by `scripts/layout_png.py` from the GDS. After that cut the four devices of the integrator's amplifier (XMOR, XMOX, XMOD, XMOL) went to 4 um channels; the script drew them with the cell's size unchanged, and the CI run of commit 72d645b found the layout DRC clean and matched by LVS. The picture was written again from that layout. The figures below are from the cuts they name, before that change.

## 2 Floorplan

The rows of `rfc_ota` and `sc_cmfb` are listed below from the bottom of the amplifier. Rows in one well are 6 um apart. Gate pads sit on the top side of every row except the M2a and M2b units of the input pair, the booster loads and the PMOS switches.

| row | devices | well |
|---|---|---|
| well tie | VDD, 1 um n+ | VDD, lower |
| booster loads | ML5 and ML6, under M5 and M6 | VDD, lower |
| substrate tie | VSS, p+ on Metal1 and Metal2 | substrate |
| NMOS cascodes | M5 MB5 MC5, then MC6 MB6 M6, mirrored about the centre line | substrate |
| substrate tie | VSS | substrate |
| mirrors | M3 array left, M4 array right | substrate |
| input pair, rows 2 and 1 | M1a M1b M2a M2b | TAIL |
| well tie | TAIL, 1 um n+ | TAIL |
| tail | M0, 36 fingers | VDD, upper |
| well tie | VDD | VDD, upper |
| PMOS cascodes, rows 1 and 2 | M7 and M8 | VDD, upper |
| PMOS sources, rows 1 and 2 | M9, the diode MCD and M10 | VDD, upper |
| well tie | VDD | VDD, upper |
| PMOS switches | PMOS halves of the `sc_cmfb` transmission gates | VDD, upper |
| substrate tie | VSS | substrate |
| NMOS switches | NMOS halves, each straight above its PMOS half | substrate |
| channel | 17 Metal2 lines, one for each net of `sc_cmfb` | |
| capacitors | CSP CSN, then CAP CAN, then CBP CBN | |

The Metal3 columns of `rfc_ota` are mirrored about the centre line. The inputs, VBNC and VBP leave at the bottom between the two mirror arrays and between the two cascode groups, and VBP reaches the gates of ML5 and ML6 on a Metal2 line below them. Each output column runs from the NMOS cascode drain track through the drain tracks of both PMOS cascode rows up to its line in the channel, and a column joins the VG gate bars of the two source rows and meets the VG line, which runs on Metal2 above the sources to the common-mode control. Two VDD columns run the full height of `rfc_ota` and join its four VDD ties. The substrate tie between the switch rows reaches VSS through a column from the M4 mirror row.

Each transmission gate of `sc_cmfb` is one unit in each switch row, and one Metal3 column on each strip of its NMOS half joins the PMOS and NMOS halves and runs on to the line of its net. The PMOS half of a sense switch has two 5 um fingers, so its NMOS half is shifted by half a finger pitch onto two of the three PMOS strips, and the outer PMOS strip left over is joined to its twin by a Metal2 strap 1.4 um above the row centre. Where a run of one clock mixes finger widths, its gate bar sits at the level of the widest fingers and the pads of the narrower ones are drawn out to it. The rows are spaced for the 5 um PMOS fingers and the 4 um NMOS fingers of the transfer switches. The gates of a run of switches on one clock share a Metal1 bar, which meets its line through a column in a gap of the run. Every channel line spans only the columns that land on it, and the lines of ports run on to the left edge. The outputs have VCMFB between them and a DC line (VCMO, VBCM) on their other side, and the two output lines span the same length. The NMOS halves of the transfer switches (0.13 um) are shorter than their PMOS halves (0.5 um), so each of their strips reaches the PMOS strip above it on Metal1.

The common-mode control stands right of the upper VDD well at the height of the PMOS sources. The pair MCR and MCC is one row, the tail MCT lies straight below it with its gate pads at the bottom, and a p+ tie lies under the tail. The pair's sources leave the row downwards on a Metal1 comb, which the drains of MCT reach on Metal1, so CTAIL has no via. MCR's drains meet the VG line, MCC's drains the upper VDD tie, whose Metal2 track runs on to them, and MCC's gates a column up to the VCMFB line of the channel. VCMR joins the two MCR units on a Metal2 line above the VDD tie. The zero resistor XRZ stands upright right of the CMFB capacitor columns, with its lower end on the VCMFB line, and XCC beside it takes its top plate on TopMetal1 to the resistor's upper end and its bottom plate down on a column to the control's tie.

`icmfb` is drawn below the lower VDD well of the amplifier. Its rows are listed below from the top.

| row | devices | well or tie |
|---|---|---|
| correction capacitors | XCICP left, XCICN right, 5 um apart | |
| ties | n+ to VDD, PT and OT, p+ to VSS | |
| upper row, gate pads below | XMPT XMOT XMFP, then XMPRP XMPSP XMPSN XMPRN left of the centre line, XMRP XMRD XMRN, XMOR XMOX, then XMOD XMOL XMFN right of it | VDD, PT, substrate, OT, substrate |
| upper channel | quiet group next to the row, then 13 other lines | |
| lower channel | 18 lines, then the quiet group next to the row | |
| lower row, gate pads on top | XMHA XMHB XMLB XMLA, then XMFR and XMFL left of the centre line, XMFI, XMSR XMSL, then XMSQ XMST XMDT XMSU XMDU XMSZ XMBX XMBR right of it | substrate, VIC, VDD, substrate, substrate |
| ties | n+ to VIC and to VDD, p+ to VSS | |
| first capacitor row | XCVH and XCVL under the followers, XCR on the right | |
| second capacitor row | XCC, XCSS and XCHA under XCVL, XCHB under XCR | |
| load resistors | XRA1 over XRA2 | |

Each device meets the channel of its row through Metal3 columns on its drain and source tracks and on its gate bar. A device with fingers of 1.3 um or more takes two tracks. A single finger from 1 um takes one column on each strip where the strip pitch leaves room for two columns (l of 0.22 um or more). Every other device, which includes all the 0.13 um switches, has its strips drawn out on Metal1 away from the gate pads, at two heights, to columns beside the device, and its gate column stands two pitches (1.24 um) beyond the nearer strip column. A net used by both rows is joined between the two channels by a column beyond the right end of the rows. The script prints any two Metal3 columns of different nets closer than the spacing rule. The distance from each row to its tie and its channel follows the tallest finger of the row.

The correction capacitors have VIC on their top plates, bridged on TopMetal1 low in the gap between them and taken down through two Metal5 islands, one on either side of the centre line, to the VIC line of the lower channel. INP and INN are on their bottom plates. Each input column from the amplifier ends on a Metal5 tab near the top edge of its capacitor, and a second tab near the bottom edge takes the input on down to the upper channel. VBP steps onto the centre line below the upper tabs, so that under the capacitors the five columns stand in the order VIC, INP, VBP, INN, VIC, 0.75 um apart.

Each capacitor of the two lower rows takes its top plate up on TopMetal1 and its bottom plate on Metal5 to two via stacks 2.3 um above it, and from there on two columns to the lower channel. The script moves each of those columns sideways until it clears every column already drawn. A column of a held node (VH, VLH, VR, Q, CS, X, XB) is moved on until it is also two pitches from every column of a net that switches or swings (the clocks, LREADY, FAST, DR, DL, HM, LM and VIC). The second row sits 5.2 um below the MIM above it, which leaves room for its stacks and straps, and its columns run up under the VSS bottom plates of the first row.

The two load resistors lie along x, 1.8 um apart, and are joined by a Metal3 link beyond their right ends. The head PA and the VSS end leave on the left, on columns up to the lower channel under the bottom plate of XCVH. PH1, PH1B and RST come down from the CMFB channel on three Metal3 columns along the left edge, with a via on every `icmfb` line of their net, as do VDD and VSS from the amplifier's lower VDD tie and lower substrate tie.

Each channel holds a quiet group on the side nearest its row, in which the held nodes and PA each lie between a VSS and a VDD line. The table gives the order of the group from the row outwards.

| channel | quiet group |
|---|---|
| upper | VSS, VR, VDD, X, VSS, VL, VDD, PA, VSS |
| lower | VSS, PA, VDD, VL, VSS, X, VDD, CS, VSS, Q, VDD, VR, VSS, VLH, VDD, VH, VSS |

The clocks lie at the far side of each channel. In the lower channel the nets that swing (DR, DL, HM, LM and VIC) lie between them and the DC lines VICR and VBP, and XB lies between VBP and the quiet group, so no held node has a line that switches or swings as its neighbour. In the upper channel INP and INN lie two lines apart with VBP between them and a VSS line on their outer sides, and VH and VLH are paired in the same way in the lower channel. Each column to the nearer line of such a pair runs on without a via to the farther one, so both nodes have columns of the same length past the same neighbours. The quiet group is bridged between the channels in the order of the upper channel's lines, each bridge with a Via2 on every line of its net, so each held node's bridge runs between a VSS and a VDD bridge. The other bridged nets (VICR, FAST, LREADY) follow after a gap.

## 3 Matching

The input devices are split into four units of four fingers (16 um, l = 0.35 um), and each row carries two units of every device. The table gives the order from left to right, with A = M1a, B = M1b, C = M2a, D = M2b and d a two-finger dummy.

| row | order |
|---|---|
| 1 | d A B C D D C B A d |
| 2 | d C D A B B A D C d |

Every device has its centroid on the centre line and between the two rows. A and B take their gates from a bar on the top side, C and D from one on the bottom side, so INP and INN never cross on Metal1.

Each 1:3 mirror is one row of two-finger halves (8 um, l = 0.3 um). The three output units a1 to a3 and the diode b are each split into two halves, placed as follows.

| mirror | order |
|---|---|
| M3 (diode MIRA, output FOLDN) | d a1 a2 a3 b b a3 a2 a1 d |
| M4 (diode MIRB, output FOLDP) | d a1 a2 a3 b b a3 a2 a1 d |

The diode, the three units together and each unit alone are centred on the middle of their array.

The other pairs of `rfc_ota` are cross-coupled or mirrored. M7 and M8 are each two units of 18 fingers, in the order M7 M8 over M8 M7, and M9 and M10 are each two units of 8 fingers in the same pattern, with one unit of four fingers of the diode MCD between them in each row (M9 MCD M10 over M10 MCD M9). The diode's fingers are 0.625 um wide against 2.5 um, so its pads are drawn out to the shared gate bar and its drain strips reach the bar on Metal1.

MCR and MCC are each two units of four fingers in the order MCR MCC MCC MCR, so both have their centroid on the middle of the row, with the tail MCT centred under them. M5 and M6, MB5 and MB6, MC5 and MC6 and ML5 and ML6 are placed as mirror images about the centre line.

Every dummy has its source, drain and gate on one net (TAIL for the input pair, VSS for the mirrors), with the gate tied to its outer strip on Metal1, so the extraction drops it as a shorted device and the schematic needs none.

The sense and transfer switches of `sc_cmfb` lie in one group left of the centre line, in the order SA1P SA2 SA1N SB1P SB2 SB1N. In each bank the NMOS halves of the two sense switches are shifted towards the transfer switch, so the bank is a mirror image about it. OUTP and OUTN take the middle strip of each PMOS half and the bottom plate nets its two outer strips, so the outputs carry the smaller drain area. The last column of the group (BOTBN) stands 1.35 um from the OUTN column.

The capacitors of `sc_cmfb` are three matched pairs, each pair side by side and mirrored about the centre line with 3 um between the bottom plates. The shared top plate of a pair (VCMFB, TOPA, TOPB) is bridged on TopMetal1 and taken down through TopVia1 and a Metal5 island in the gap. The bottom plates leave on Metal5 tabs to columns beyond the switch rows, at the same distance on both sides.

The correction capacitors XCICP and XCICN are one size and mirrored about the centre line, with their input tabs at the same heights on both sides and the columns under them in mirrored order. The preamplifier's four devices share one PT well in the order XMPRP XMPSP XMPSN XMPRN, so the pair on INP and INN and the pair on VR have one centroid. The INP and INN lines of the upper channel span the same length. The reset switches XMRP XMRD XMRN form a group of their own with XMRN drawn mirrored, so the group is a mirror image about the dummy.

The followers XMFR and XMFL are split into two units of three fingers each, in the order R L L R with a one-finger dummy on VIC at either end, so that the step VLH - VH does not depend on a gradient across the row. Their columns alternate VIC, VH, DR, VLH, VIC, VLH, DL, VH, VIC, so each gate column has one drain column and one VIC column beside it. The gate capacitors XCVH and XCVL lie under the pair, mirrored about its centre, and take their top plates up on columns just beyond either end of the pair. The gate switches form one group, XMHA XMHB XMLB XMLA, with the VLH half drawn mirrored.

## 4 Wells and ties

The input pair sits in its own NWell, tied to TAIL by a 1 um n+ tie above row 1, which matches the bulk of M1a to M2b in the schematic. The upper VDD well holds M0, M7 to M10 and the PMOS switches and is tied to VDD below the cascodes and between the sources and the switches. It is 1.8 um from the TAIL well, as rule NW.b1 requires between wells on different nets. The lower VDD well holds ML5 and ML6 and its own tie. Three p+ substrate ties run the full width of the NMOS rows, so every NMOS Activ lies within 5 um of a tie. The common-mode control has a p+ tie of its own under its tail, which a Metal2 line joins to the VSS column of the switch tie. The kit's deck measures rules LU.a and LU.b (20 um) on the drawn cell.

In `icmfb` every group of devices sits in a well on its bulk net or on a p+ tie, and the script stops if a device's bulk differs. The PMOS wells are PT (preamplifier), OT (integrator pair), VIC (followers) and two VDD wells (XMPT, XMOT and XMFP above the channels, XMFI below). Wells on different nets are at least 1.8 um apart. Every NMOS group has a p+ tie along its row, so every N+ Activ of `icmfb` is within 3 um of a substrate tie. The load resistors have no guard ring.

The Metal2 tracks and Metal3 columns are 0.36 um wide, so the wide-metal rules M2.e and M3.e (0.24 um beside a line wider than 0.195 um over more than 1 um) apply to all the routing, and M5.f (0.6 um beside a line wider than 5 um) to the capacitor bottom plates.

## 5 Ports

The ports are labelled on metal in the top cell with the names of the schematic, as the table shows.

| port | layer | place |
|---|---|---|
| VDD | Metal2 | VDD tie between the sources and the switches |
| VSS | Metal2 | lower substrate tie of the amplifier |
| INP, INN, VBNC, VBP | Metal3 | below the lower VDD well of the amplifier, near the centre line |
| OUTN, OUTP | Metal3 | output columns, above the middle substrate tie |
| VCMR | Metal3 | gate column of an MCR unit, on the VCMR line |
| VBT | Metal3 | gate column of MCT, above the control's tie |
| VBPC | Metal2 | left edge, between the PMOS cascodes and the sources |
| VBCM, VCMO, PH1, PH1B, PH2, PH2B, RST, RSTB | Metal2 | left edge, on the channel lines |
| VICR, LREADY | Metal2 | left edge, on the upper `icmfb` channel lines |
| PHS, PHSB, PHU, PHUB | Metal2 | left edge, on the lower `icmfb` channel lines |

## 6 Checks

The core is signed off with `signoff/ota_core.toml`, which lists the cell `ota_core` with layout `build/layout/{cell}.gds`, the four schematics of `spice/`, capacitance-only extraction and the four corners of the locked limits. The results below are from `make layout` followed by `signoff run signoff/ota_core.toml` (signoff 1.6c) on the layout of commit 3d0abe0, which ended SIGNOFF PASS.

The table gives each check with its result.

| check | result |
|---|---|
| drc, kit's KLayout deck | no violation |
| lvs | 106 devices and 25 ports match |
| pex | 1612 fF of wiring capacitance, no resistors |
| dc_gain (ota_ac on the extracted netlist) | 70.23 dB at slow, the lowest of four values from 70.23 to 73.83 dB (at least 60) |
| faults, `tests/faults/mirror_output_open.patch` | caught by lvs |

The deck ran in three parts, the main deck for the front end and for the metals and the maximal deck for the rest, and their logs in `build/signoff/ota_core/drc/` list every rule executed. Among them were the active, gate and contact rules (Act.a to Act.e, Gat.a to Gat.g, Cnt.a to Cnt.j), the well enclosure rules NW.c to NW.f1, the latch-up rules LU.a and LU.b (20 um from any P+ Activ in an NWell to an NWell tie, and from any N+ Activ outside one to a substrate tie), LU.c, LU.c1, LU.d and LU.d1, the wide-metal spacing rules M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e and M5.f, the via rules V1 to V4, the MIM rules MIM.a to MIM.h, TopMetal1 rules TM1.a and TM1.b, and the well spacing rules NW.b and NW.b1. All reported no error. Density and antenna rules were not run, as the tool notes for a cell without `density = true`.

The fault removes the via from each folding-node column to its mirror's output track, so the output units of M3 and M4 are drawn but not joined to FOLDN and FOLDP. LVS then finds 66 nets in the layout against 64 in the schematic, with the mirror output units on nets of their own, while DRC stays clean. The run can be repeated on a copy:

```
git archive --prefix=copy/ HEAD | tar x -C /tmp && cd /tmp/copy
patch -p1 < tests/faults/mirror_output_open.patch
make layout && signoff run signoff/ota_core.toml --only drc,lvs
```

The configuration starts the operating point from gmin stepping (`noopiter`). Magic gives the body of every poly resistor a node of its own that only its capacitors reach, and with the ten resistor bodies of an earlier `icmfb` the first Newton step of the operating point diverged at the fast corner. The option was kept for the present cut, which has two.

## 7 Extraction

`signoff extract signoff/ota_core.toml ota_core` wrote `build/extracted/ota_core.spice`. The table gives the wiring capacitance of the main nets on it, as the sum of every extracted capacitor on the net. The schematics carry no wiring capacitors, so all of it is added by the layout. Every figure is from the cut of commit 3d0abe0.

| net | wiring capacitance (fF) |
|---|---|
| OUTN, OUTP | 75.6, 76.7 |
| FOLDN, FOLDP | 48.3, 48.2 |
| MIRA, MIRB | 39.6, 39.4 |
| BOOSTN, BOOSTP | 15.0, 15.1 |
| INP, INN | 48.8, 48.6 |
| VCMFB | 45.1 |
| VG, CTAIL, CZ | 21.1, 5.4, 5.2 |
| TOPA, TOPB | 22.0, 26.3 |
| BOTAP, BOTAN | 21.9, 28.2 |
| BOTBP, BOTBN | 27.6, 26.4 |
| VIC | 45.3 |
| VL | 73.2 |
| PA | 94.4 |
| INP or INN to OUTN or OUTP | 0.04 to 0.05 each |
| INP to INN | 5.6 |
| VCMFB to OUTN, VCMFB to OUTP | 10.7, 10.2 |

The outputs carry 3.4 fF and 5.7 fF more than before the common-mode control was drawn (72.2 fF and 71.0 fF on the cut of commit a9cb8a4), because their channel lines now span the same length. That also brought the coupling from VCMFB to the two outputs to 10.7 fF and 10.2 fF, from 8.8 fF and 7.0 fF. The inputs carry 6.7 fF more than with the earlier `icmfb` (42.1 fF and 42.0 fF on the cut of commit 3a23bbf), and INP to INN fell from 7.0 fF to 5.6 fF. About 6 fF of each input is the Metal5 bottom plate of its correction capacitor over the substrate, which follows from the plate order of the netlist, and the rest is the input columns and channel lines down to the preamplifier and the reset switches. The two inputs differ by 0.2 fF in total and by at most 0.1 fF to any net of `icmfb` that moves (3.53 fF and 3.43 fF to VIC, 0.61 fF and 0.62 fF to PH1). To single nets inside the amplifier, whose wiring this cut did not change, they differ by up to 1.7 fF (TAIL and VBP). The stray capacitance from a summing node to an output stays far under the 5 fF that the architecture allows in section 5.2.

The ota_ac testbench gave the figures below at the typical corner on the cut of commit 3d0abe0, run with `signoff sim signoff/ota_core.toml ota_ac --corner typical --samples 0` on the extracted netlist and with `--schematic` added on the schematics.

| netlist | DC gain (dB) | unity-gain frequency (MHz) |
|---|---|---|
| schematics | 72.75 | 708 |
| `ota_core` extracted | 72.78 | 600 |

The sign-off run of commit 3d0abe0 gave DC gains from 70.23 dB (slow) to 73.83 dB (fast). The unity-gain frequencies at the other corners were not run on the present cut.

### 7.1 Held nodes of the input correction

VR, VH, VLH, Q, CS, X and XB hold the state of the correction on small capacitors (0.05 pF to 1 pF), so any charge that a switching line puts on them within a cycle offsets the learned level. The table gives the extracted capacitance of each held node in fF, in total and to the nets that switch or swing, on the cut of commit 3d0abe0. A figure of 0.00 is under 5 aF.

| net | total | VIC | DR | DL | HM | LM | PH1 | PH1B | PHS | PHSB | PHU | PHUB | RST | LREADY | FAST |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VR | 57.02 | 0.29 | 0.00 | 0.00 | 0.00 | 0.00 | 0.28 | 0.29 | 0.00 | 0.10 | 0.12 | 0.05 | 0.04 | 0.15 | 0.12 |
| VH | 28.04 | 3.30 | 1.08 | 0.45 | 0.75 | 0.08 | 0.63 | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | 0.00 | 0.00 | 0.00 |
| VLH | 27.45 | 3.66 | 0.54 | 1.07 | 0.00 | 0.74 | 0.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 | 0.00 |
| Q | 30.47 | 0.84 | 0.10 | 0.09 | 0.00 | 0.00 | 0.53 | 0.03 | 0.46 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| CS | 28.23 | 0.05 | 0.04 | 0.03 | 0.00 | 0.00 | 0.42 | 0.03 | 0.40 | 0.44 | 0.41 | 0.00 | 0.00 | 0.00 | 0.00 |
| X | 52.71 | 0.00 | 0.30 | 0.03 | 0.00 | 0.00 | 0.07 | 0.03 | 0.03 | 0.33 | 0.34 | 0.41 | 0.68 | 0.16 | 0.12 |
| XB | 21.13 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.15 | 0.00 | 0.19 | 0.05 | 0.05 | 0.05 | 0.18 | 0.72 | 0.69 |

No held node carries more than 0.75 fF to a single clock. The largest are XB to LREADY and FAST, which change only when the calibration ends, and VH to HM and VLH to LM from the gate switches' own columns, which are mirrored. CS carries 0.40 fF to PHS and 0.44 fF to PHSB, and X 0.34 fF to PHU and 0.41 fF to PHUB, so each transfer switch and its dummy see nearly the same wiring. VH and VLH, whose difference sets the correction step, carry 28.0 fF and 27.5 fF in total and 3.30 fF and 3.66 fF to VIC. Their largest remaining difference is to DR and DL (1.08 fF against 0.54 fF to DR, 0.45 fF against 1.07 fF to DL), which the pair's column order leaves.

### 7.2 Whole circuit

The `settle` testbench of `signoff/bobrec.toml` simulates the whole circuit with `build/extracted/ota_core.merged.spice`. It was run with `signoff sim signoff/bobrec.toml settle --corner typical --samples 0` after `make -s cosim extracted`, and on a configuration without the extracted core (the schematics). The table gives its figures at the typical corner, with the error in % of full scale and the common mode in mV.

| netlist | range0_ns | range1_ns | range0_error_40ns_pct | range1_error_40ns_pct | range0_icm_40ns_mv | range1_icm_40ns_mv |
|---|---|---|---|---|---|---|
| schematics of commit 4950676 | 21.62 | 27.22 | 0.0150 | -0.0010 | -1.82 | -1.17 |
| extracted, commit 3d0abe0 | 22.45 | 26.68 | 0.0137 | -0.0031 | -2.30 | -1.63 |
| schematics of commit a9cb8a4 | 21.73 | 25.71 | 0.0119 | 0.0036 | -1.11 | -2.05 |
| extracted, commit eaf90f3 (first cut) | 22.49 | 25.23 | 0.0118 | 0.0043 | -4.23 | -2.57 |
| extracted, commit a9cb8a4 | 22.50 | 25.30 | 0.0114 | 0.0043 | -3.17 | -2.04 |
| commit fa39c5b without the wiring of `icmfb` | 22.47 | 25.38 | 0.0114 | 0.0046 | -1.93 | -0.79 |
| commit fa39c5b without the wiring of Q, CS, X, XB, VL, PA and VR | 22.47 | 25.46 | 0.0114 | 0.0044 | -1.71 | -0.64 |
| commit fa39c5b without the wiring of Q, CS, X, XB and VL | 22.48 | 25.41 | 0.0113 | 0.0044 | -2.11 | -1.03 |
| commit fa39c5b without the wiring of PA | 22.48 | 25.31 | 0.0114 | 0.0043 | -3.12 | -1.89 |

The first two rows hold the present design, with the output common-mode control referenced to VSS. Both settling times of the extracted core are within 0.9 ns of the schematic and far inside the 40 ns budget, and the summing nodes' common mode 40 ns into the sample lies 0.5 mV below the schematic's in both ranges. The other rows were taken before the control was redrawn, with the earlier `sc_cmfb` and `rfc_ota`. Commit fa39c5b has the same wiring as commit a9cb8a4 but for the place of the XB line. The last four rows come from copies of the merged netlist with every extracted capacitor on the nets named taken out by hand. Without the wiring of `icmfb` both common-mode figures rose by 1.3 mV, so the rest of the distance from the schematic came from the extracted amplifier and devices, and in the 2 pF range the two effects cancelled by chance. About 1.1 mV of the rise was carried by the wiring of the sampler and integrator nodes (Q, CS, X, XB and VL) and 0.1 mV to 0.2 mV by PA. Which of the five nodes sets it was not traced.

## 8 Design failures

**Strips of a 0.13 um switch too close.** The first cut for the present netlist failed DRC on Metal2 and Metal3 spacing (M2.b, M3.b) at XMFP, a single 1 um finger at l = 0.13 um. It took one column on each strip, as the 1 um devices of the earlier netlist did, but its strips are only 0.51 um apart. A device now takes columns on its strips only where the pitch leaves 0.6 um, and XMFP has its strips drawn out.

**VIC beside INP.** The first cut took VIC down on one column left of the centre line, next to the INP column, and put INP between VBP and a VSS line but INN between VBP and PT. INP carried 2.57 fF to VIC against 1.59 fF on INN, and 48.9 fF in total against 47.1 fF, so every VIC step put a differential charge on the summing nodes. VIC now comes down on two columns, one on either side of the inputs, VBP on the centre line between them, and INN has a VSS line on its far side. That gave 3.53 fF and 3.43 fF to VIC and 49.6 fF and 49.4 fF in total.

**Follower gates with unequal neighbours.** With the pair's columns drawn as for the earlier followers (the VH gate columns beside the drain columns, the VLH gate column between two VIC columns) and the top plate column of XCVH beside the LM column of the gate switches, VH carried 29.8 fF with 1.9 fF to LM and 1.6 fF to DR, and VLH 31.8 fF with 4.2 fF to VIC. The pair's columns now alternate gate, drain and source columns, and the capacitor columns stand just beyond the pair, which gave 27.0 fF and 27.4 fF in total and 3.5 fF and 3.7 fF to VIC.

**Gate columns beside the strips of the switches.** The gate column of each 0.13 um switch stood one pitch (0.62 um) from its nearer strip column and ran beside it up to the clock's line. Q carried 1.62 fF to PH1 and 1.56 fF to PHS, CS 1.39 fF to PHSB and 1.35 fF to PHU, X 1.45 fF to RST and VR 0.78 fF to PH1B, several times the overlap of the switches themselves. A trial with the clocks next to the rows and the quiet groups at the far side of the channels shortened the gate columns but lengthened the columns of every held node. It halved some of those figures, raised others (X to RST 2.04 fF) and added 4 fF to 10 fF to VR and X in total, so it was dropped. The gate column now stands two pitches out, which brought every one of those figures to 0.7 fF or less at a cost of 1243 um2 of cell area (25276 um2 to 26519 um2).

**Capacitor columns through the follower pair.** The top plate column of XCC (Q) found its first free place between a VLH gate column and the DL drain column of the pair, and the one of XCHA (X) beside the DR column of XMSR. Q carried 1.50 fF to DL and X 0.88 fF to DR. A column of a held node now keeps two pitches from every column of a net that switches or swings, which gave 0.09 fF and 0.30 fF.

**Tie of the common-mode control on its own.** The first cut of the control failed LVS, because its p+ tie and the source of MCT reached VSS only through the substrate. A Metal2 line now joins the tie to the VSS column of the switch tie.

**VCMFB beside OUTN.** Once the control was drawn, the VCMFB line ran on to the right beside the OUTN line alone, whose bottom-plate column stands on that side, and VCMFB carried 10.26 fF to OUTN against 6.89 fF to OUTP (8.76 fF and 7.02 fF before the control was drawn). A differential output then moved the control node. The two output lines now span the same length, which gave 10.65 fF and 10.20 fF.

**VBP shorted to VCMFB.** LVS found the two ports on one net. The gate bars were drawn one per gate net in each row, so the bar of ML5 and ML6, which then sat at both ends of the lower source row, ran over the VCMFB pads of M9 and M10. The bars are now drawn for each run of units with the same gate net on one side.

**Input bars cut at the centre.** The next run failed DRC on Metal1 area (M1.d) at the input via stacks and LVS on the input nets. The runs were numbered over both sides, so a run of A and B units broken by C and D units, whose pads are on the other side, restarted and left the stack on the centre line without a bar. The run number is now kept for each side.

**Floating tracks.** The first extraction showed two floating Metal2 nets of 15 fF each. The upper source row drew the BOOSTN and BOOSTP tracks, which no device in that row used. They were left out of that row.

**Coupling between adjacent tracks.** The same extraction gave 63 fF on each output, 24 fF from OUTN to UPN and 38 fF from UPN to UPP, because six tracks 0.26 um apart ran the 50 um length of the PMOS cascode rows. The PMOS cascode rows now carry four tracks at least 0.67 um apart, the NMOS cascode groups five, and the input pair rows five in the order FOLDN MIRA TAIL MIRB FOLDP, which gives both folding nodes the same neighbours.

**Booster wiring.** With ML5 and ML6 at the ends of the lower source row, each booster output ran about 50 um of Metal3 and 44 um of Metal2 and carried 27 fF. The extracted unity-gain frequency was 578 MHz, and removing the booster wiring from the deck by hand raised it to 641 MHz. The loads now sit in a small VDD well under their own boosters, which cut the booster wiring to 14 fF and gave 608 MHz on that cut.

**Metal2 area at the capacitor columns.** The first cut of `sc_cmfb` failed DRC on Metal2 area (M2.d) at nine places in the capacitor rows. The column of each plate placed a Via2 at the plate as well as at its channel line, which left a Via2 with nothing but its own Metal2 under the capacitors. The columns now place a Via2 at the channel line only and meet the plate through Via3 and Via4.

**Via2 without Metal2.** The VIC and CH via stacks failed DRC on Metal2 area (M2.d) and Metal3 area (M3.d), because their columns were drawn through the generic landing, which puts a Via2 at the stack, and because one column stopped short of its stack. A column that ends at a Metal5 stack now carries no Via2 there and reaches 0.25 um past the stack.

**Columns of the two rows side by side.** With one channel for both `icmfb` rows, a column going up from the lower row and one going down from the upper row met at the lines of the nets that both rows use (M3.b). Each row now has a channel of its own, a net used by both is bridged beyond the right end of the rows, and the script prints any two columns of different nets closer than the spacing rule.

**Tall fingers on the tie.** On a trial cut with the earlier integrator, a 7.5 um finger in the upper row reached its tie, which shorted VBP to LREADY. The distance from each row to its tie and to its channel now follows the tallest finger of the row and the strips drawn out of narrow devices.

**Gate bars of narrow fingers.** The 0.15 um and 0.25 um devices failed M1.a and M1.b, because the row helper drew a 0.09 um gate bar between the pads and the strips, and the drawn-out strips reached 0.2 um past the Activ centre towards the gate contact. Fingers under 0.3 um now take only the bar of the `icmfb` code, 0.195 um to 0.595 um beyond the Activ edge, and their strips are drawn out from the Activ centre away from the gate.

**Resistor sizes read as nets.** The resistors have three terminals in the netlist, and the first cut read the bulk net as the width. The generator failed inside Magic and left the rest of the cell drawn apart from its wiring. Widths and lengths of resistors are now read by name.

**Top plate straps of the small hold capacitors.** CHS and CHR failed MIM.e and TM1.b, because their TopMetal1 strap crossed the MIM edge 0.38 um from its corner and turned 0.44 um above it. The strap now stays 0.6 um inside the corner, and the stacks sit 2.3 um above the MIM.

**Input tabs drawn away from the columns.** LVS found the bottom plates of CICP and CICN off INP and INN, because each Metal5 tab ended 0.25 um short of its input column on the outer side. The tabs now run past the column towards the centre line.

**Sense switch column beside the output.** With the wider sense switches the BOTBN column of SB1N first stood 0.65 um from the OUTN column and ran beside it through both switch rows. The extraction gave 73.5 fF on OUTN against 70.7 fF on OUTP and 4.7 fF from OUTN to BOTBN against 2.6 fF from OUTP to BOTBP. The group was moved 0.7 um to the left, which gave 72.2 fF and 71.0 fF and 2.9 fF from OUTN to BOTBN without changing the cell outline.
