# OTA core layout

## 1 Design

The core is drawn by a Magic script, `layout/ota_core.tcl`, from the kit's own MOS, MIM and poly resistor generators. `make layout` runs it in an emptied `build/layout/` and writes `ota_core.gds` with one `.mag` for each generated device, then adds EXTBlock over every resistor body, which Magic leaves out. The script places every device by the centre of its Activ and wires it with three metals: the generator's Metal1 strips and gate pads, horizontal Metal2 tracks over the Activ of each row, and vertical Metal3 columns between rows. The capacitors add Metal4, Metal5 and TopMetal1 at their plates. In the `rfc_ota` and `sc_cmfb` sections the w, l and ng of each device, as the netlist gives them, are variables at the top of the section, with its number of units where it is split. The `icmfb` section reads them, with the nets of every terminal, from `spice/icmfb.spice` itself. Each row takes its finger width from them, and the script stops if a Metal2 track of a row misses its strips, as it would after a large cut in finger width.

The cell is 56.08 um wide and 131.1 um high (7339 um2). It holds `rfc_ota` and `sc_cmfb` at the sizes frozen for layout (commit 611236b of the common-mode work, unchanged in a73ed0b). `icmfb` is not drawn. Its sizes were frozen (a73ed0b) only after `sc_cmfb` had been drawn, and its four separate wells (VDD, VF, SRC, SRCD), its spread of finger widths and its 0.4 pF pair on the summing nodes need a floorplan of their own. The lower left corner is at the origin. The picture `doc/ota_core_layout.png` is written by `scripts/layout_png.py` from the GDS.

## 2 Floorplan

The rows are listed below from the bottom of the cell. Rows in one well are 6 um apart. Gate pads sit on the top side of every row except the M2a and M2b units of the input pair, the booster loads and the PMOS switches.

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

Each transmission gate of `sc_cmfb` is one unit of one finger in each switch row, so one Metal3 column on each strip joins the PMOS and NMOS halves and runs on to the line of its net. The gates of a run of switches on one clock share a Metal1 bar, which meets its line through a column in a gap of the run. Every channel line spans only the columns that land on it, and the lines of ports run on to the left edge. The outputs have VCMFB between them and a DC line (VCMO, VBCM) on their other side.

`icmfb` is drawn below the lower VDD well of the amplifier. Its rows are listed below from the top.

| row | devices | well or tie |
|---|---|---|
| correction capacitors | CICP left, CICN right, 5 um apart | |
| upper tie and row | integrator, gate pads below | own wells |
| upper channel | one Metal2 line for each net of the upper row | |
| lower channel | one Metal2 line for each net of the lower row | |
| lower row | XMFR and XMFL left of the centre line, XMFI XMFH XMFD right of it, then XMSR XMSL | VF, VDD, substrate |
| ties | n+ to VF and to VDD, p+ to VSS | |
| hold capacitor | CH on the centre line | |

Each device meets the channel of its row through Metal3 columns on its drain and source tracks and on its gate bar. Single-finger devices narrower than 1.3 um take one column on each strip instead of tracks. A net used by both rows is joined between the two channels by a column beyond the right end of the rows. The script prints any two Metal3 columns of different nets closer than the spacing rule. The distance from each row to its tie and its channel follows the tallest finger of the row.

The correction capacitors are joined to INP and INN on TopMetal1 near their top edge, so the input columns end 3 um and 6 um below the amplifier. Their bottom plates are bridged on Metal5 below the middle and go down to the VIC line on one column. The top plate of CH is VL, taken up on TopMetal1 to a via stack beside the centre line, and its bottom plate goes to VSS. PH1 and PH1B come down from the CMFB channel on two Metal3 columns along the left edge, as do VDD and VSS from the amplifier's lower VDD tie and lower substrate tie. VBP continues down from its input column.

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

The capacitors of `sc_cmfb` are three matched pairs, each pair side by side and mirrored about the centre line with 3 um between the bottom plates. The shared top plate of a pair (VCMFB, TOPA, TOPB) is bridged on TopMetal1 and taken down through TopVia1 and a Metal5 island in the gap. The bottom plates leave on Metal5 tabs to columns beyond the switch rows, at the same distance on both sides.

The correction capacitors CICP and CICN are one size, mirrored about the centre line. Their top plates reach the input columns on TopMetal1 straps of the same length at two heights 3.4 um apart, because the straps cross the centre line and TopMetal1 needs 1.64 um of space. The followers XMFR and XMFL are split into two units of three fingers each, in the order R L L R with a one-finger dummy on VF at either end, so that the VIC step VL - VICR does not depend on a gradient across the row.

## 4 Wells and ties

The input pair sits in its own NWell, tied to TAIL by a 1 um n+ tie above row 1, which matches the bulk of M1a to M2b in the schematic. The upper VDD well holds M0, M7 to M10 and the PMOS switches and is tied to VDD below the cascodes and between the sources and the switches. It is 1.8 um from the TAIL well, as rule NW.b1 requires between wells on different nets. The lower VDD well holds ML5 and ML6 and its own tie. Three p+ substrate ties run the full width of the NMOS rows, so every NMOS Activ lies within 5 um of a tie. The kit's deck measures rules LU.a and LU.b (20 um) on the drawn cell.

In `icmfb` every PMOS group sits in a well on its bulk net, and the script stops if a device's bulk differs. XMFR and XMFL share a well tied to VF. XMFI, XMFH and XMFD share a VDD well. XMSR and XMSL have a p+ tie of their own under them.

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
| VCMI, VICR, PHS, PHSB, PHH, PHHB, LREADY | Metal2 | left edge, on the `icmfb` channel lines |

## 6 Checks

The checks were run with a development configuration of kind "analog" kept under `build/dev/`, which lists the cell `ota_core` with layout `build/layout/{cell}.gds`, the three corners of the project, and a schematic holding the frozen `rfc_ota` and `sc_cmfb` without their wiring capacitors and an `ota_core` that instantiates the two. The results below came from `make layout` followed by `signoff run build/dev/dev.toml --only drc,lvs,faults` on the layout of this note.

| check | result |
|---|---|
| drc, kit's KLayout deck with LU.b and the wide-metal rules | no violation |
| lvs | 57 devices and 17 ports match |
| faults, `tests/faults/mirror_output_open.patch` | caught by lvs |

The fault removes the via from each folding-node column to its mirror's output track, so the output units of M3 and M4 are drawn but not joined to FOLDN and FOLDP. The same result is reached by hand on a copy:

```
git archive --prefix=copy/ HEAD | tar x -C /tmp && cd /tmp/copy
mkdir -p build/dev && cp <project>/build/dev/* build/dev/
patch -p1 < tests/faults/mirror_output_open.patch
make layout && signoff run build/dev/dev.toml --only drc,lvs
```

LVS then reports two more nets in the layout than in the schematic, with FOLDN and FOLDP unmatched, while DRC stays clean.

`signoff extract build/dev/dev.toml ota_core` gave the wiring capacitance below on the extracted netlist, as the sum of every extracted capacitor on the net. It is well above the estimated wiring capacitors of the schematics (10 fF on each output, 5 fF on the folding nodes, inputs and VCMFB, 3 fF on TOPA and TOPB).

| net | wiring capacitance (fF) |
|---|---|
| OUTN, OUTP | 69.9, 70.9 |
| FOLDN, FOLDP | 48.3, 48.2 |
| MIRA, MIRB | 39.6, 39.4 |
| BOOSTN, BOOSTP | 15.0, 15.1 |
| INP, INN | 23.9, 23.5 |
| VCMFB | 48.3 |
| TOPA, TOPB | 21.9, 26.3 |
| BOTAP, BOTAN | 20.3, 28.1 |
| BOTBP, BOTBN | 26.6, 26.9 |
| INP or INN to OUTN or OUTP | 0.04 to 0.06 each |
| INP to INN | 4.1 |

The stray capacitance from a summing node to an output stays far under the 5 fF that the architecture allows in section 5.2. The two halves of bank A differ by 7.8 fF, because their switches sit in different groups and their channel lines have different lengths.

The ota_ac testbench was run at the typical corner with the frozen `rfc_ota` and `sc_cmfb` and the bias schematic of this worktree, through copies of the project's configuration with `[[cell]]` entries for the frozen cells. The second row takes the layout of `rfc_ota` alone (the script as it stood before `sc_cmfb` was added, top cell renamed), the third the whole drawn `ota_core`.

| netlist | DC gain (dB) | unity-gain frequency (MHz) |
|---|---|---|
| schematics, estimated wiring capacitors | 74.9 | 699 |
| `rfc_ota` extracted, `sc_cmfb` schematic | 74.9 | 599 |
| `ota_core` extracted | 74.9 | 596 |

On an earlier cut, removing every extracted wiring capacitor from the deck by hand gave back the schematic's figure, so the loss comes from the wiring and not from the junction areas. The output, folding-node, mirror and booster nets each accounted for 20 to 35 MHz of it. The loop testbench does not run on the extracted netlist, because it probes the mirror devices by their schematic names (XM3b, XM3a1, XM2b) to print the doublet frequency, and the extraction renumbers them.

## 7 Design failures

**VBP shorted to VCMFB.** LVS found the two ports on one net. The gate bars were drawn one per gate net in each row, so the bar of ML5 and ML6, which then sat at both ends of the lower source row, ran over the VCMFB pads of M9 and M10. The bars are now drawn for each run of units with the same gate net on one side.

**Input bars cut at the centre.** The next run failed DRC on Metal1 area (M1.d) at the input via stacks and LVS on the input nets. The runs were numbered over both sides, so a run of A and B units broken by C and D units, whose pads are on the other side, restarted and left the stack on the centre line without a bar. The run number is now kept for each side.

**Floating tracks.** The first extraction showed two floating Metal2 nets of 15 fF each. The upper source row drew the BOOSTN and BOOSTP tracks, which no device in that row used. They were left out of that row.

**Coupling between adjacent tracks.** The same extraction gave 63 fF on each output, 24 fF from OUTN to UPN and 38 fF from UPN to UPP, because six tracks 0.26 um apart ran the 50 um length of the PMOS cascode rows. The PMOS cascode rows now carry four tracks at least 0.67 um apart, the NMOS cascode groups five, and the input pair rows five in the order FOLDN MIRA TAIL MIRB FOLDP, which gives both folding nodes the same neighbours.

**Booster wiring.** With ML5 and ML6 at the ends of the lower source row, each booster output ran about 50 um of Metal3 and 44 um of Metal2 and carried 27 fF. The extracted unity-gain frequency was 578 MHz, and removing the booster wiring from the deck by hand raised it to 641 MHz. The loads now sit in a small VDD well under their own boosters, which cut the booster wiring to 14 fF and gave 608 MHz on that cut.

**Metal2 area at the capacitor columns.** The first cut of `sc_cmfb` failed DRC on Metal2 area (M2.d) at nine places in the capacitor rows. The column of each plate placed a Via2 at the plate as well as at its channel line, which left a Via2 with nothing but its own Metal2 under the capacitors. The columns now place a Via2 at the channel line only and meet the plate through Via3 and Via4.
