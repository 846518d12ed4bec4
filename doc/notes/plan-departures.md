# Departures from the plan

The circuit follows the plan of the architecture document, with the changes below. Each was made after a simulation showed the planned form failing, and the note named in the table holds the figures. The rows are in the order of the changes; where a later row changes the same part again, the earlier one says so.

| block | plan | as built | reason | note |
|---|---|---|---|---|
| `rfc_ota` | plain NMOS cascodes M5 and M6, boosting only if the slow corner fell under 63 dB | M5 and M6 gain-boosted by small cascoded common-source stages | the schematic reached 48.7 dB at the typical corner without boosting | ota-gain |
| `sc_cmfb` | control node on VBCM and sense capacitors' output plates on VCMO during reset | control node on VBCM only, outputs free | holding the outputs on VCMO pushed the amplifier's common-mode current into the VCMO divider and moved it by 0.4 V | cmfb-reset |
| `sc_cmfb` | separate refresh capacitors | 0.1 pF sense and 0.2 pF refresh capacitors, the refresh pair on one top plate | recovery after reset took 10 % of the error a cycle, and the narrow top switches keep charge injection small | cmfb-reset |
| `bias` | VBCM as the nominal CMFB control | VBCM from a one-eighth replica of one amplifier half | the simple replica left the output common mode 40 to 57 mV above VCMO | cmfb-reset |
| `comparator` | PMOS input pair of about 12 um2 a device | NMOS input pair of 24.5 um2 a device, W/L 50 | a PMOS pair has almost no overdrive at 0.57 V at the cold corner, and 12.5 um2 gave 2.45 mV rms of offset | comparator-offset |
| `capdac` | 3.97 fF unit | 4.71 fF unit (1.72 um square), 18.9 fF step, 15.1 mV in the 0.5 pF range | the 3.97 fF unit spans only +-0.45 pF at the fast MIM corner | design review table, case 4 |
| `tgate` | parameters named ln and lp | lnmos and lpmos | ngspice reads ln as its logarithm function | tgate-parameters |
| `sc_cmfb` | one refresh bank, charged in phi1 | two banks that take turns, each charged in the phase the other senses, with 4 um top switches | the control node floated on the sense capacitors in phi1, so the output common mode moved between phases by several times the control change that full swing needs | output-common-mode |
| `rfc_ota` | M9 and M10 108 um / 1 um, boosters 16 um / 0.5 um | M9 and M10 40 um / 0.35 um, booster inputs 48 um / 1 um | less gate on the control node, and headroom for M5 and M6 at full swing on 1.14 V at -40 C | output-common-mode |
| `bias` | VCMI and VCMO dividers | a third divider for VICR, the phi1 level of the input correction's follower | the follower's gate kicked VCMI each time VIC stepped | input-common-mode |
| `icmfb` | Cic near 0.33 pF | 0.5 pF a side, stepped by a pair of matched PMOS followers (at first with VIC held from the window to phi1, which a later row replaced) | the follower loses its gate-source voltage at one end of the range, and the integrator's output device needs about 0.1 V, so the fast corner left too little range with less | input-common-mode |
| `icmfb` | a small integrator sensing the summing nodes (or the tail) in the window | (replaced by a later row) an always-on preamplifier on the summing nodes with rppd loads, a sample and hold on the window, and an always-biased integrator | an integrator on the summing nodes had a DC gain near 15, which left 6 mV of offset, and switching its tail kicked the summing nodes | input-common-mode |
| `clockgen` | phases phi1e, phi1, phi2 and the strobe | (replaced by a later row) a correction window PHS, about 21 ns to 32 ns after the clock rises at the typical corner, and a hold phase PHH from the window to phi1 | the input correction must sample after the settling and before the strobe | input-common-mode |
| `sc_cmfb` | sense switches like the other transmission gates | 2 um NMOS and 10 um PMOS halves | at full swing each output passes through one half only, and the strobe's kick left a swing-dependent charge on the bank with equal halves | output-common-mode |
| `feedback` | output short of 8 um a half | 24 um a half, six fingers | at the ss corners 0.6 % of each sample was left in the next | output-short |
| `sar` | reset cleared every flop at once and was released asynchronously, 16 cycles of wait from the pin's release | reset asserted at once and released through two flops of the logic clock; the wait counts from the logic's release, so READY comes two cycles later (about 2.4 us after the pin) | a release near a clock edge could leave the wait counter and the search in different cycles (design review, finding 15) | logic |
| `model` bench | one short block run for the gain, the settling constants and the offsets | block runs for the gain, the swing limit, the MIM units, the comparator and the settling; the offsets and the summing nodes' common-mode shift come from balance cycles after each ramp in the front-end run that also holds the ramp | the front end needs 16 cycles and more from its operating point before the input common mode is steady, which a separate short run did not give | model |
| `bias` | VCMO from an rppd divider at VDD/2 | (replaced by a later row) VCMO mixed by rppd resistors from VDD (0.434) and a diode replica of the folding nodes (0.31), 0.606 V at -40 C and 0.574 V at 105 C on ss devices at 1.14 V | with VCMO at VDD/2 the low output of a full-scale swing put M5 or M6 deep in triode at -40 C, and the gain ratio at the crossing slow_bcs read 1.22 % | crossings, section 3 |
| `capdac`, `sar` | one 6-bit code, the two sides in opposite sense, and a search that rounds by a final half-step decision or against a half-step offset | a 6-bit code for each side (DP and DN), equal at READY; while a bit is tried the N side sits one code below the P side, so every decision is taken half a step below its trial level | the half-step offset needs a level half a step below every code, and driving bit 0 of one side alone reaches only three of the four half-step levels between two codes | logic, section 2 |
| `convert`, `startup` benches | the configuration's relative tolerance of 1e-4 and a 0.2 ns step limit | the default relative tolerance of 1e-3 and a 0.5 ns step limit in the deck | the sampled outputs moved by at most 10 uV at the four corners for half the CPU time, which the CI budget of 180 CPU minutes needs | ci-time |
| `rfc_ota`, `bias` | the control node drives an NMOS whose current a PMOS diode mirrors into M9 and M10, with VBCM the replica of that NMOS | VCMFB drives an NMOS pair against VCMR, whose other side is the PMOS diode MCD mirrored 1:8 into M9 and M10; the pair's tail VBT comes from the one-eighth replica in `bias`, and a 12 kohm rppd with 0.4 pF on VCMFB sets a zero | a single NMOS into the diode turns the sense capacitors' loop into positive feedback; with a fixed tail the 1 % of extra tail current that a 50 mV step puts through M0 still moved the output common mode by 2.6 mV; the diode's pole near 150 MHz left 50.6 degrees of common-mode margin without the zero | supply |
| `bias` | VCMO, VCMI and VICR from levels that a supply step does not move, VCMO still following the folding-node replica | VCMI and VICR are VEXC / 2, VCMR and VBCM are VEXC filtered, and VCMO mixes 0.83 VEXC with two stacked folding-node diodes (0.13 FOLD2, 0.04 FOLD) | VEXC and one diode cannot reach 0.6 V with the replica's slope of about 0.31, and the mix keeps VCMO within 1 mV of its earlier level at both 1.14 V corners | supply, section 2 |
| `icmfb`, `clockgen` | the correction senses the summing nodes' common-mode change against their own reset level, through the input pair's tail or the replica tail, and updates once a cycle outside phi2 | the summing nodes are held on VR in phi1, an always-on preamplifier compares them with VR, a correlated double sample on Q and CS removes its offset, and a charge transfer on the one-shot PHU moves VL once a cycle; the fast rate while READY is low comes from a smaller integrating capacitor; PHU is skipped after a cycle in which the search tried a bit | the tail nodes carry the amplifier's own swing; a search cycle's half-step offset moves the summing nodes' common mode by one DAC unit, which the correction learned and carried past READY | input-common-mode, section 7 |
| `clockgen` | phases phi1e, phi1, phi2 and the gated strobe, with the correction's window inside phi2 | PHS high from the start of phi2 until the clock falls, PHU a 6 ns one-shot from the rise of phi1e, and a latch of EN that holds through phi1 | a window inside phi2 switched while the output still settled (design review, finding 22) | input-common-mode, section 7 |
| `sc_cmfb` | long-channel switches | the NMOS halves of the two transfer switches at 0.13 um | at 0.5 um their channels, with the gate at VDD, coupled VDD onto VCMFB | supply |
| `memory` bench | a full-scale sample after its opposite and after rest | both ranges, and the first full-scale sample after READY against the same sample 32 cycles later | a sample after READY had its own error, which the other cases did not show | ci-time |
| AC benches | summing nodes and the control node set through 1 GH inductors | the input correction's held nodes (VR, Q, X, VH, VLH) are set the same way | the loop bench, with two copies of the network, found no operating point with those nodes on the shunt conductance alone | input-common-mode, section 7 |
