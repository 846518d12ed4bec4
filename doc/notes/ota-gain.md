# OTA gain and headroom

The figures of this note come from runs on the amplifier of commits ee4bb93 and f88e3db. M9 and M10, the folding nodes and the common-mode control have changed since (611236b, 231f20a), and the present gain, on the extracted core, is in the README's results.

## 1 Cascode gain without boosting

The first cut of the RFC amplifier gave 48.7 dB of open-loop gain at the typical corner, against 66 dB. Two faults added up. The cascode bias VBPC sat at 0.08 V, because the triode device of its generator was too weak to carry the branch current, so M7 and M8 ran in triode. With that fixed the NMOS side still limited the gain near 52 dB. The three M3a units at 0.3 um and about 0.3 V of drain voltage leave about 4 kohm at each folding node, and the NMOS cascodes reach an intrinsic gain of only 20 to 30 at that drain voltage, whatever their length between 0.6 um and 3 um.

M5 and M6 therefore got gain boosting. Each folding node drives a cascoded common-source NMOS booster with a 20 uA PMOS load biased from VBP, whose output drives the cascode gate. The booster input device sets the folding node near 0.3 V, and VBNC now biases the booster's own cascode. The gain rose to 70.6 dB at typical.

## 2 PMOS headroom at the slow corner

With M7 to M10 at 72 um the slow corner gave 60.8 dB. At 1.14 V and 105 C both PMOS devices sat on the edge of saturation (0.26 V of saturation voltage each, 0.54 V available). Widening M7 and M8 to 144 um and M9 and M10 to 108 um, with the bias replicas scaled to one ninth, raised the slow corner to 68.6 dB.

## 3 Results

The figures below were taken on the schematic with the ota_ac testbench, after the CMFB control replica of the note on CMFB accuracy and reset recovery.

| corner | dc_gain_db | ugf_hz | vcm_in_v | vcm_out_v |
|---|---|---|---|---|
| typical | 77.7 | 6.9e8 | 0.300 | 0.599 |
| slow | 71.6 | 5.4e8 | 0.285 | 0.569 |
| cold | 76.3 | 7.9e8 | 0.285 | 0.569 |
| fast | 79.9 | 8.5e8 | 0.315 | 0.629 |

The output common mode of the operating point lies within 1.5 mV of VCMO. The boosters add 40 uA and the CMFB control replica about 50 uA, so the amplifier with its bias and dividers draws 0.91 mA at typical (1.09 mW).
