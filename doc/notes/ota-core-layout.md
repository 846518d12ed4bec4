# OTA core layout

## 1 Design

The core is drawn by a Magic script, `layout/ota_core.tcl`, from the kit's own MOS, MIM and poly resistor generators. `make layout` runs it in an emptied `build/layout/` and writes `ota_core.gds` with one `.mag` for each generated device, then adds EXTBlock over every resistor body, which Magic leaves out. The script places every device by the centre of its Activ and wires it with three metals: the generator's Metal1 strips and gate pads, horizontal Metal2 tracks over the Activ of each row, and vertical Metal3 columns between rows. The capacitors add Metal4, Metal5 and TopMetal1 at their plates. In the `rfc_ota` and `sc_cmfb` sections the w, l and ng of each device, as the netlist gives them, are variables at the top of the section, with its number of units where it is split. The `icmfb` section reads them, with the nets of every terminal, from `spice/icmfb.spice` itself. Each row takes its finger width from them, and the script stops if a Metal2 track of a row misses its strips, as it would after a large cut in finger width.

The cell is 95.1 um wide and 235.5 um high, and the sign-off tool gives its area as 22391 um2. It holds `rfc_ota` at the sizes frozen for layout (commit 611236b of the common-mode work), `sc_cmfb` at its netlist of commit a0412c0, whose sense switches have a 2 um NMOS half and a 10 um PMOS half of two fingers, all at l = 0.5 um, and `icmfb` at its netlist of commit f61578f, with the resistively loaded preamplifier, the sampled inputs of the integrator and the 0.5 pF correction capacitors. `icmfb` takes the lower 95 um of the cell, most of it for its ten 57 um load resistors and its five capacitors. The lower left corner is at the origin. The picture `doc/ota_core_layout.png` is written by `scripts/layout_png.py` from the GDS.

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
| PMOS sources, rows 1 and 2 | M9 and M10 | VDD, upper |
| well tie | VDD | VDD, upper |
| PMOS switches | PMOS halves of the `sc_cmfb` transmission gates | VDD, upper |
| substrate tie | VSS | substrate |
| NMOS switches | NMOS halves, each straight above its PMOS half | substrate |
| channel | 17 Metal2 lines, one for each net of `sc_cmfb` | |
| capacitors | CSP CSN, then CAP CAN, then CBP CBN | |

The Metal3 columns of `rfc_ota` are mirrored about the centre line. The inputs, VBNC and VBP leave at the bottom between the two mirror arrays and between the two cascode groups, and VBP reaches the gates of ML5 and ML6 on a Metal2 line below them. Each output column runs from the NMOS cascode drain track through the drain tracks of both PMOS cascode rows up to its line in the channel, and VCMFB runs from the gates of M9 and M10 to its line. Two VDD columns run the full height of `rfc_ota` and join its four VDD ties. The substrate tie between the switch rows reaches VSS through a column from the M4 mirror row.

Each transmission gate of `sc_cmfb` is one unit in each switch row, and one Metal3 column on each strip of its NMOS half joins the PMOS and NMOS halves and runs on to the line of its net. The PMOS half of a sense switch has two 5 um fingers, so its NMOS half is shifted by half a finger pitch onto two of the three PMOS strips, and the outer PMOS strip left over is joined to its twin by a Metal2 strap 1.4 um above the row centre. Where a run of one clock mixes finger widths, its gate bar sits at the level of the widest fingers and the pads of the narrower ones are drawn out to it. The rows are spaced for the 5 um PMOS fingers and the 4 um NMOS fingers of the transfer switches. The gates of a run of switches on one clock share a Metal1 bar, which meets its line through a column in a gap of the run. Every channel line spans only the columns that land on it, and the lines of ports run on to the left edge. The outputs have VCMFB between them and a DC line (VCMO, VBCM) on their other side.

`icmfb` is drawn below the lower VDD well of the amplifier. Its rows are listed below from the top.

| row | devices | well or tie |
|---|---|---|
| correction capacitors | CICP left, CICN right, 5 um apart | |
| ties | n+ to VDD, PT and TAIL, p+ to VSS | |
| upper row, gate pads below | XMPT XMTS XMTF XMTE, then XMPRP XMPSP XMPSN XMPRN left of the centre line, XMSP XMRP XMRN XMSN, then XMLD XMLO right of it | VDD, PT, TAIL, substrate |
| upper channel | sense group, then 10 Metal2 lines, one for each other net of the upper row | |
| lower channel | 13 Metal2 lines, one for each other net of the lower row, then the sense group | |
| lower row, gate pads on top | XMFR and XMFL left of the centre line, XMFI XMFH XMFD, then XMHS XMDS XMDR XMHR, then XMSR XMSL right of it | VF, VDD, substrate |
| ties | n+ to VF and to VDD, p+ to VSS | |
| hold capacitors | CH on the centre line, CHS and CHR under the sampling switches | |
| load resistors | XRAS1 to XRAS5 and XRAR1 to XRAR5 in ten rows | |

Each device meets the channel of its row through Metal3 columns on its drain and source tracks and on its gate bar. Single-finger devices from 1 um to 1.3 um wide take one column on each strip instead of tracks. Narrower ones (the 0.15 um tail sources, the 0.5 um tail switch, the 0.25 um and 0.5 um sampling switches and the 0.5 um mirror) have their strips drawn out on Metal1 away from the gate pads, at two heights, to columns beside the device. A net used by both rows is joined between the two channels by a column beyond the right end of the rows. The script prints any two Metal3 columns of different nets closer than the spacing rule. The distance from each row to its tie and its channel follows the tallest finger of the row.

The correction capacitors have VIC on their top plates, bridged on TopMetal1 low in the gap between them and taken down through a Metal5 island to the VIC line. INP and INN are on their bottom plates. Each input column ends on a Metal5 tab near the top edge of its capacitor, and a second tab near the bottom edge takes the input on down to the preamplifier gates, so the two input columns do not run side by side past the capacitors. Each hold capacitor takes its top plate up on TopMetal1 and its bottom plate on Metal5 to two via stacks 2.3 um above it, and from there on two columns to the lower channel. The script moves each of those columns sideways until it clears every column already drawn.

Each channel holds a sense group of nine lines on the side nearest its row, in the order VSS, HS, VDD, HR, VSS, PAS, VDD, PAR, VSS from the top in both channels, with an empty slot between neighbouring lines (a pitch of 1.24 um). Each node of the two pairs thus lies between a VSS and a VDD line, and none lies beside a line that moves. The supply lines of the group span the whole group, and both lines of a pair span the same length. The two nodes of a pair are two lines apart, so each column to the nearer line runs on without a via to the line of its partner, and both columns pass the same neighbours over the same length. The group is bridged between the channels in the same order (VSS, HS, VDD, HR, VSS, PAS, VDD, PAR, VSS), each bridge with a Via2 on every line of its net, so each sense bridge runs between a VSS and a VDD bridge. VL is bridged 0.8 um further out.

The load resistors lie along x, 1.8 um apart, with the two chains interleaved (XRAS1, XRAR1, XRAS2 and so on from the top). Each resistor is joined to the next of its chain by a Metal3 link beyond its end, 0.8 um out for one chain and 1.6 um out for the other. The heads PAS and PAR leave on the right, beyond CHR and the XMSR XMSL group, and the two VSS ends join on the left, each on a column to the lower channel. The heads are kept clear of CHR, whose bottom plate is HR, and of the DR and DL columns. PH1 and PH1B come down from the CMFB channel on two Metal3 columns along the left edge, as do VDD and VSS from the amplifier's lower VDD tie and lower substrate tie. VBP continues down from its input column.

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

The other pairs of `rfc_ota` are cross-coupled or mirrored. M7 and M8 are each two units of 18 fingers, in the order M7 M8 over M8 M7, and M9 and M10 are each two units of 10 fingers in the same pattern. M5 and M6, MB5 and MB6, MC5 and MC6 and ML5 and ML6 are placed as mirror images about the centre line.

Every dummy has its source, drain and gate on one net (TAIL for the input pair, VSS for the mirrors), with the gate tied to its outer strip on Metal1, so the extraction drops it as a shorted device and the schematic needs none.

The sense and transfer switches of `sc_cmfb` lie in one group left of the centre line, in the order SA1P SA2 SA1N SB1P SB2 SB1N. In each bank the NMOS halves of the two sense switches are shifted towards the transfer switch, so the bank is a mirror image about it. OUTP and OUTN take the middle strip of each PMOS half and the bottom plate nets its two outer strips, so the outputs carry the smaller drain area. The last column of the group (BOTBN) stands 1.35 um from the OUTN column.

The capacitors of `sc_cmfb` are three matched pairs, each pair side by side and mirrored about the centre line with 3 um between the bottom plates. The shared top plate of a pair (VCMFB, TOPA, TOPB) is bridged on TopMetal1 and taken down through TopVia1 and a Metal5 island in the gap. The bottom plates leave on Metal5 tabs to columns beyond the switch rows, at the same distance on both sides.

The correction capacitors CICP and CICN are one size, mirrored about the centre line, with their input tabs at the same heights on both sides. The followers XMFR and XMFL are split into two units of three fingers each, in the order R L L R with a one-finger dummy on VF at either end, so that the VIC step VL - VICR does not depend on a gradient across the row.

The preamplifier's four input devices share one PT well in the order XMPRP XMPSP XMPSN XMPRN, so the pair on INP and INN and the pair on VCMI have one centroid. The integrator's devices share one TAIL well in the order XMSP XMRP XMRN XMSN for the same reason. Their drains take the outer strip and their sources the strip beside the gate column, and XMRP and XMSN are drawn mirrored, so each HS or HR gate column has TAIL on one side and the other gate on the other, and neither runs beside VL or DIO. The sampling switches and their dummies form a group of their own in the order XMHS XMDS XMDR XMHR, the last two mirrored, so the group is a mirror image about its centre with the two PHSB gate columns in the middle. XMSR and XMSL, whose drains DR and DL swing by some hundred millivolts, sit in a separate group 2.2 um to the right. CHS and CHR sit under the sampling group, mirrored about its centre, with their HS and HR columns facing each other and their VSS columns outside. The two load chains are interleaved row by row.

## 4 Wells and ties

The input pair sits in its own NWell, tied to TAIL by a 1 um n+ tie above row 1, which matches the bulk of M1a to M2b in the schematic. The upper VDD well holds M0, M7 to M10 and the PMOS switches and is tied to VDD below the cascodes and between the sources and the switches. It is 1.8 um from the TAIL well, as rule NW.b1 requires between wells on different nets. The lower VDD well holds ML5 and ML6 and its own tie. Three p+ substrate ties run the full width of the NMOS rows, so every NMOS Activ lies within 5 um of a tie. The kit's deck measures rules LU.a and LU.b (20 um) on the drawn cell.

In `icmfb` every group of devices sits in a well on its bulk net or on a p+ tie, and the script stops if a device's bulk differs. The PMOS wells are PT (preamplifier pairs), TAIL (integrator pairs), VF (followers) and two VDD wells (XMPT, XMTS, XMTF, XMTE above the channels, XMFI, XMFH, XMFD below). Wells on different nets are at least 1.8 um apart. The NMOS groups (XMLD and XMLO above, XMSR to XMHR below) each have a p+ tie along their row, so every N+ Activ of `icmfb` is within 3 um of a substrate tie. The load resistors have no guard ring.

The Metal2 tracks and Metal3 columns are 0.36 um wide, so the wide-metal rules M2.e and M3.e (0.24 um beside a line wider than 0.195 um over more than 1 um) apply to all the routing, and M5.f (0.6 um beside a line wider than 5 um) to the capacitor bottom plates.

## 5 Ports

The ports are labelled on metal in the top cell with the names of the schematic, as the table shows.

| port | layer | place |
|---|---|---|
| VDD | Metal2 | VDD tie between the sources and the switches |
| VSS | Metal2 | lower substrate tie of the amplifier |
| INP, INN, VBNC, VBP | Metal3 | below the lower VDD well of the amplifier, near the centre line |
| OUTN, OUTP | Metal3 | output columns, above the middle substrate tie |
| VBPC | Metal2 | left edge, between the PMOS cascodes and the sources |
| VBCM, VCMO, PH1, PH1B, PH2, PH2B, RST, RSTB | Metal2 | left edge, on the channel lines |
| VCMI, VICR, PHS, PHSB, PHH, PHHB, LREADY | Metal2 | left edge, on the `icmfb` channel lines (VCMI and LREADY on the upper channel) |

## 6 Checks

The core is signed off with `signoff/ota_core.toml`, which lists the cell `ota_core` with layout `build/layout/{cell}.gds`, the four schematics of `spice/`, capacitance-only extraction and the four corners of the locked limits. The results below are from `make layout` followed by `signoff run signoff/ota_core.toml` (signoff 1.6c) on the layout of commit 3a23bbf, which ended SIGNOFF PASS.

| check | result |
|---|---|
| drc, kit's KLayout deck | no violation |
| lvs | 97 devices and 24 ports match |
| pex | 1224 fF of wiring capacitance, no resistors |
| dc_gain (ota_ac on the extracted netlist) | 70.39 dB at slow, the lowest of four values from 70.39 to 72.86 dB (at least 60) |
| faults, `tests/faults/mirror_output_open.patch` | caught by lvs |

The deck ran in three parts, the main deck for the front end and for the metals and the maximal deck for the rest, and their logs in `build/signoff/ota_core/drc/` list every rule executed. Among them were the active, gate and contact rules (Act.a to Act.e, Gat.a to Gat.g, Cnt.a to Cnt.j), the well enclosure rules NW.c to NW.f1, the latch-up rules LU.a and LU.b (20 um from any P+ Activ in an NWell to an NWell tie, and from any N+ Activ outside one to a substrate tie), LU.c, LU.c1, LU.d and LU.d1, the wide-metal spacing rules M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e and M5.f, the via rules V1 to V4, the MIM rules MIM.a to MIM.h, TopMetal1 rules TM1.a and TM1.b, and the well spacing rules NW.b and NW.b1. All reported no error. Density and antenna rules were not run, as the tool notes for a cell without `density = true`.

The fault removes the via from each folding-node column to its mirror's output track, so the output units of M3 and M4 are drawn but not joined to FOLDN and FOLDP. LVS then finds 57 nets in the layout against 55 in the schematic, with the mirror output units on nets of their own, while DRC stays clean. The run can be repeated on a copy:

```
git archive --prefix=copy/ HEAD | tar x -C /tmp && cd /tmp/copy
patch -p1 < tests/faults/mirror_output_open.patch
make layout && signoff run signoff/ota_core.toml --only drc,lvs
```

The configuration starts the operating point from gmin stepping (`noopiter`). Magic gives the body of every poly resistor a node of its own that only its capacitors reach, and with those ten nodes the first Newton step of the operating point diverged at the fast corner. Without the option the dc_gain row gave no value there, while the same deck with the ten nodes taken out gave 72.86 dB, exactly the figure of the run above.

## 7 Extraction

`signoff extract signoff/ota_core.toml ota_core` wrote `build/extracted/ota_core.spice`. The table gives the wiring capacitance of the main nets on it, as the sum of every extracted capacitor on the net. The schematics carry no wiring capacitors, so all of it is added by the layout. Every figure is from the cut of commit 3a23bbf.

| net | wiring capacitance (fF) |
|---|---|
| OUTN, OUTP | 72.2, 71.0 |
| FOLDN, FOLDP | 48.3, 48.2 |
| MIRA, MIRB | 39.6, 39.4 |
| BOOSTN, BOOSTP | 15.0, 15.1 |
| INP, INN | 42.1, 42.0 |
| VCMFB | 49.0 |
| TOPA, TOPB | 21.7, 26.0 |
| BOTAP, BOTAN | 21.9, 28.1 |
| BOTBP, BOTBN | 27.6, 26.3 |
| VIC | 23.4 |
| VL | 34.7 |
| PAS, PAR | 33.4, 33.3 |
| HS, HR | 28.3, 29.0 |
| INP or INN to OUTN or OUTP | 0.04 to 0.05 each |
| INP to INN | 7.0 |
| PAS to PAR, HS to HR | 3.3, 1.4 |

The inputs gained 18 fF with `icmfb`. About 6 fF of it is the Metal5 bottom plate of each correction capacitor over the substrate, which follows from the plate order of the netlist, about 2.4 fF to 2.9 fF the preamplifier gates over the PT well, and the rest the input columns and channel lines down to the preamplifier, which cross the sense group of the upper channel. INP to INN rose from 4.1 fF to 7.0 fF. The stray capacitance from a summing node to an output stays far under the 5 fF that the architecture allows in section 5.2. The two outputs differ by 1.2 fF. The two halves of bank A differ by 6.2 fF, because their switches sit in different groups and their channel lines have different lengths.

The ota_ac testbench gave the figures below at the typical corner, run with `signoff sim signoff/ota_core.toml ota_ac --corner typical --samples 0` on the extracted netlist and with `--schematic` added on the schematics.

| netlist | DC gain (dB) | unity-gain frequency (MHz) |
|---|---|---|
| schematics | 72.27 | 709 |
| `ota_core` extracted | 72.27 | 601 |

The sign-off run of commit 3a23bbf gave DC gains from 70.39 dB (slow) to 72.86 dB (fast), the same as the run of commit a8f7e77, whose unity-gain frequencies were 472 MHz at slow, 691 MHz at cold and 752 MHz at fast. Those three were not run again on the present cut. On an earlier cut, removing every extracted wiring capacitor from the deck by hand gave back the schematic's figure, so the loss comes from the wiring and not from the junction areas. The output, folding-node, mirror and booster nets each accounted for 20 to 35 MHz of it.

### 7.1 Sense nodes of the input correction

The preamplifier outputs PAS and PAR and the held nodes HS and HR form two pairs whose difference is the error signal of `icmfb`, so any unequal coupling from a net that moves within the cycle becomes an offset of the summing nodes' common mode. VL moves by about 25 mV within each cycle, VF, DR and DL by a few hundred millivolts, VIC steps every phase, and PHS, PHSB, PH1 and PH1B are clocks. The table gives the extracted capacitance of each sense node in fF, in total and to the other nets, from `build/extracted/ota_core.spice` of commit 37818fb (before) and of commit 3a23bbf (after). A figure of 0.00 is under 5 aF, and every cell left empty is the node itself.

| net | layout | total | VSS | VDD | HS | HR | PAS | PAR | VL | VF | DR | DL | VIC | DIO | TAIL | PT | VICR | VCMI | INP | INN | PHS | PHSB | PH1B |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| HS | before | 34.79 | 17.75 | 3.33 |  | 4.99 | 0.17 | 0.62 | 4.21 | 0.00 | 0.06 | 0.06 | 0.02 | 0.03 | 1.78 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.41 | 0.96 | 0.33 |
| HS | after | 28.29 | 13.04 | 6.41 |  | 1.44 | 0.14 | 0.40 | 0.26 | 0.00 | 0.04 | 0.04 | 0.02 | 0.23 | 3.32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.65 | 2.17 | 0.04 |
| HR | before | 33.80 | 6.52 | 0.15 | 4.99 |  | 0.37 | 0.38 | 13.79 | 0.00 | 1.30 | 0.04 | 0.01 | 2.93 | 1.68 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.19 | 1.34 | 0.04 |
| HR | after | 28.95 | 13.69 | 6.38 | 1.44 |  | 0.44 | 0.18 | 0.18 | 0.00 | 0.05 | 0.04 | 0.01 | 0.30 | 3.31 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.65 | 2.17 | 0.04 |
| PAS | before | 32.33 | 8.79 | 0.65 | 0.17 | 0.37 |  | 6.01 | 1.82 | 0.00 | 1.07 | 0.08 | 0.13 | 0.26 | 0.29 | 4.83 | 4.64 | 0.15 | 0.49 | 0.56 | 1.00 | 0.05 | 0.05 |
| PAS | after | 33.43 | 13.93 | 7.69 | 0.14 | 0.44 |  | 3.34 | 0.22 | 0.00 | 0.04 | 0.04 | 0.06 | 0.22 | 0.24 | 4.08 | 0.00 | 0.29 | 0.69 | 0.47 | 1.31 | 0.07 | 0.04 |
| PAR | before | 36.14 | 7.47 | 1.21 | 0.62 | 0.38 | 6.01 |  | 0.49 | 3.93 | 0.50 | 0.12 | 0.21 | 6.09 | 1.42 | 2.92 | 0.21 | 0.85 | 0.07 | 0.11 | 0.79 | 2.19 | 0.06 |
| PAR | after | 33.33 | 14.06 | 7.56 | 0.40 | 0.18 | 3.34 |  | 0.22 | 0.00 | 0.04 | 0.04 | 0.07 | 0.22 | 0.24 | 4.07 | 0.00 | 0.85 | 0.10 | 0.29 | 1.31 | 0.08 | 0.04 |

On the present cut HS and HR differ by at most 0.08 fF to every net that moves, the largest being VL (0.26 fF against 0.18 fF) and DIO (0.23 fF against 0.30 fF) from the integrator's own columns. They differ by 0.65 fF to VSS and by 0.66 fF in total, which is above the 0.3 fF aimed at and was not traced. PAS and PAR match to within 0.15 fF on every net but the gate nets of their own preamplifier devices, which couple INP and INN (1.16 fF together) and VCMI (0.29 fF) to PAS, and VCMI (0.85 fF) and the inputs (0.39 fF) to PAR. Without the empty slots in the sense group (commit 230f92b) the supply lines raised PAS and PAR to 54.5 fF and HS and HR to 42 fF; with them the four nodes carry 28 fF to 33 fF. The cell grew from 91.9 um by 221.8 um to 95.1 um by 235.5 um.

### 7.2 Common mode of the summing nodes

The `cmstep` testbench of `signoff/bobrec.toml` simulates the whole circuit with `build/extracted/ota_core.merged.spice`. It was run with `signoff sim signoff/bobrec.toml cmstep --corner typical --samples 0` after `make -s cosim layout extracted`, in a copy of the tree for each cut, and once with `--schematic` added. The table gives its figures in mV, r0 for the 0.5 pF range and r1 for the 2 pF range.

| netlist | icm_rest_r0_mv | icm_fs_r0_mv | icm_rest_r1_mv | icm_fs_r1_mv | ocm_phase_swing_r0_mv | ocm_phase_swing_r1_mv |
|---|---|---|---|---|---|---|
| schematics | -0.92 | 0.41 | -0.59 | -0.79 | -0.86 | -0.38 |
| extracted, commit 37818fb | 5.80 | 3.27 | 2.20 | 2.53 | 0.03 | 0.78 |
| extracted, commit 1d312ab | 1.55 | -0.30 | -1.23 | -0.61 | 0.18 | 0.88 |
| extracted, commit 1cbc4e3 | 1.56 | -0.32 | -1.24 | -0.62 | 0.18 | 0.88 |
| extracted, commit ad8c34f | 1.70 | -0.24 | -1.15 | -0.51 | 0.17 | 0.88 |
| extracted, commit 230f92b | 1.70 | -0.24 | -1.15 | -0.51 | 0.17 | 0.88 |
| extracted, commit 3a23bbf | 1.44 | 0.09 | -0.79 | -0.74 | 0.29 | 0.96 |
| extracted, commit ad8c34f, no `icmfb` wiring | -1.09 | 0.31 | -0.50 | -0.63 | -0.27 | 0.38 |

Commit 1d312ab holds the sense group, the hold capacitors under their switches, the load heads on the right, the mirrored sampling group and the integrator drains moved away from the gate columns. Commit 1cbc4e3 puts the HS and HR gate columns side by side, commit ad8c34f adds the stubs to the partner lines, commit 230f92b ends the supply lines of the group at its last bridge, and commit 3a23bbf spaces the lines of the group by one empty slot. On the present cut three of the four figures are within 1 mV, and icm_rest_r0_mv is 1.44 mV, 2.4 mV above the schematic. The last row comes from a copy of the deck of commit ad8c34f with every extracted capacitor on an `icmfb` net taken out by hand, which brought all four figures back to within 0.3 mV of the schematic, so the remainder comes from the wiring of `icmfb`. It does not come from the balance of PAS and PAR. With only their capacitors taken out the same way, icm_rest_r0_mv rose from 1.70 mV to 2.87 mV, while icm_rest_r1_mv moved from -1.15 mV to -0.54 mV. The figure at rest in the 0.5 pF range follows the dynamics of the correction (the load on HS, HR, VL and VIC), and which of those nets sets it was not found.

## 8 Design failures

**VBP shorted to VCMFB.** LVS found the two ports on one net. The gate bars were drawn one per gate net in each row, so the bar of ML5 and ML6, which then sat at both ends of the lower source row, ran over the VCMFB pads of M9 and M10. The bars are now drawn for each run of units with the same gate net on one side.

**Input bars cut at the centre.** The next run failed DRC on Metal1 area (M1.d) at the input via stacks and LVS on the input nets. The runs were numbered over both sides, so a run of A and B units broken by C and D units, whose pads are on the other side, restarted and left the stack on the centre line without a bar. The run number is now kept for each side.

**Floating tracks.** The first extraction showed two floating Metal2 nets of 15 fF each. The upper source row drew the BOOSTN and BOOSTP tracks, which no device in that row used. They were left out of that row.

**Coupling between adjacent tracks.** The same extraction gave 63 fF on each output, 24 fF from OUTN to UPN and 38 fF from UPN to UPP, because six tracks 0.26 um apart ran the 50 um length of the PMOS cascode rows. The PMOS cascode rows now carry four tracks at least 0.67 um apart, the NMOS cascode groups five, and the input pair rows five in the order FOLDN MIRA TAIL MIRB FOLDP, which gives both folding nodes the same neighbours.

**Booster wiring.** With ML5 and ML6 at the ends of the lower source row, each booster output ran about 50 um of Metal3 and 44 um of Metal2 and carried 27 fF. The extracted unity-gain frequency was 578 MHz, and removing the booster wiring from the deck by hand raised it to 641 MHz. The loads now sit in a small VDD well under their own boosters, which cut the booster wiring to 14 fF and gave 608 MHz on that cut.

**Metal2 area at the capacitor columns.** The first cut of `sc_cmfb` failed DRC on Metal2 area (M2.d) at nine places in the capacitor rows. The column of each plate placed a Via2 at the plate as well as at its channel line, which left a Via2 with nothing but its own Metal2 under the capacitors. The columns now place a Via2 at the channel line only and meet the plate through Via3 and Via4.

**Stalled extraction of the first icmfb cut.** The first cut of `icmfb`, drawn for an earlier netlist, failed DRC on Metal3 and Via2 spacing, and Magic's extraction for LVS was still running after five minutes and was stopped. That cut was replaced before its cause was found. Its later cuts extract in about two seconds.

**Via2 without Metal2.** The VIC and CH via stacks failed DRC on Metal2 area (M2.d) and Metal3 area (M3.d), because their columns were drawn through the generic landing, which puts a Via2 at the stack, and because one column stopped short of its stack. A column that ends at a Metal5 stack now carries no Via2 there and reaches 0.25 um past the stack.

**Columns of the two rows side by side.** With one channel for both `icmfb` rows, a column going up from the lower row and one going down from the upper row met at the lines of the nets that both rows use (M3.b). Each row now has a channel of its own, a net used by both is bridged beyond the right end of the rows, and the script prints any two columns of different nets closer than the spacing rule.

**Tall fingers on the tie.** On a trial cut with the earlier integrator, a 7.5 um finger in the upper row reached its tie, which shorted VBP to LREADY. The distance from each row to its tie and to its channel now follows the tallest finger of the row and the strips drawn out of narrow devices.

**Gate bars of narrow fingers.** The 0.15 um and 0.25 um devices failed M1.a and M1.b, because the row helper drew a 0.09 um gate bar between the pads and the strips, and the drawn-out strips reached 0.2 um past the Activ centre towards the gate contact. Fingers under 0.3 um now take only the bar of the `icmfb` code, 0.195 um to 0.595 um beyond the Activ edge, and their strips are drawn out from the Activ centre away from the gate.

**Resistor sizes read as nets.** The resistors have three terminals in the netlist, and the first cut read the bulk net as the width. The generator failed inside Magic and left the rest of the cell drawn apart from its wiring. Widths and lengths of resistors are now read by name.

**HS and HR on VSS.** LVS found the sampled nodes on VSS. The VSS column of the load resistors ran up through the switch group 0.35 um from a column of one sampled node. The columns of the resistors and hold capacitors are now moved sideways until they clear every column already drawn.

**Top plate straps of the small hold capacitors.** CHS and CHR failed MIM.e and TM1.b, because their TopMetal1 strap crossed the MIM edge 0.38 um from its corner and turned 0.44 um above it. The strap now stays 0.6 um inside the corner, and the stacks sit 2.3 um above the MIM.

**Input tabs drawn away from the columns.** LVS found the bottom plates of CICP and CICN off INP and INN, because each Metal5 tab ended 0.25 um short of its input column on the outer side. The tabs now run past the column towards the centre line.

**Operating point at the fast corner.** The dc_gain row gave no value at the fast corner on the first full run, with gmin and source stepping failing. Taking the ten resistor body nodes out of the deck made it converge, so the configuration now starts the operating point from gmin stepping, as section 6 says.

**Coupling between the preamplifier outputs.** The first full extraction gave 27.7 fF from PAS to PAR and 13.8 fF from HS to HR, because their lines were neighbours in both channels and their bridges neighbours at the right end. Putting a supply line between them cut the coupling to 3.6 fF and 4.6 fF, but left PAS at 50 fF and PAR at 62 fF, since PAR then ran beside VDD and VSS over the width of both channels. PAS and PAR now have short lines (PT, TAILF, DIO, VICR, VF) as neighbours, and CHS sits beside CHR, which gave 32 fF and 36 fF on PAS and PAR, 35 fF and 34 fF on HS and HR, and 6.0 fF and 5.0 fF between them.

**Sense switch column beside the output.** With the wider sense switches the BOTBN column of SB1N first stood 0.65 um from the OUTN column and ran beside it through both switch rows. The extraction gave 73.5 fF on OUTN against 70.7 fF on OUTP and 4.7 fF from OUTN to BOTBN against 2.6 fF from OUTP to BOTBP. The group was moved 0.7 um to the left, which gave 72.2 fF and 71.0 fF and 2.9 fF from OUTN to BOTBN without changing the cell outline.

**Unequal coupling of the sense pairs.** On the whole circuit the extracted core settled the summing nodes' common mode 2.2 mV to 5.8 mV above VCMI at the typical corner in `cmstep`, against -0.9 mV to +0.4 mV on the schematics. HR had 13.8 fF to VL against 4.2 fF on HS, because the HR line lay beside the VL line in both channels and the HR bridge between the HS and VL bridges. PAR saw 6.1 fF of DIO and 3.9 fF of VF as its channel neighbours, and PAS saw 4.6 fF of VICR. CHS stood with its columns beside the VDD well of the hold switch and CHR beside the DR and DL columns. The sense nodes now lie in a group between alternating VSS and VDD lines with their bridges in the same order, CHS and CHR sit under their own switches, the load heads leave on the right and the sampling switches form a mirrored group of their own, which brought the figures to -1.2 mV to +1.6 mV.

**Sense columns of unequal length.** After that cut HS still had 1.42 fF to PHSB against 1.20 fF on HR. HS lies two lines further from the lower row than HR, so every HS column ran 1.24 um further beside the PHSB gate columns. Each column of a sense node now runs on without a via to the line of its partner, which gave 1.41 fF on both.

**Gate columns beside the drains.** The integrator's gate columns ran 0.62 um from the drain columns of their own devices, which gave HS 1.5 fF to VL and HR 2.0 fF to DIO. The drains now take the strip away from the gate column, and XMRP and XMSN are drawn mirrored, so the gate columns have TAIL and each other as neighbours.

**Load of the sense group.** With the nine lines of the sense group at the 0.62 um pitch of the channels, the supply lines on both sides raised PAS and PAR to 54.5 fF and HS and HR to 42 fF, and `cmstep` gave -1.2 mV to +1.7 mV. An empty slot between neighbouring lines of the group cut them to 33 fF and 28 fF to 29 fF and gave -0.8 mV to +1.4 mV, at the cost of 9.9 um of cell height.
