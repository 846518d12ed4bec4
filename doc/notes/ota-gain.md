# OTA gain and headroom

## 1 Cascode gain without boosting

The first cut of the RFC amplifier gave 48.7 dB of open-loop gain at the typical corner, against 66 dB. Two faults added up. The cascode bias VBPC sat at 0.08 V, because the triode device of its generator was too weak to carry the branch current, so M7 and M8 ran in triode. With that fixed the NMOS side still limited the gain near 52 dB. The three M3a units at 0.3 um and about 0.3 V of drain voltage leave about 4 kohm at each folding node, and the NMOS cascodes reach an intrinsic gain of only 20 to 30 at that drain voltage, whatever their length between 0.6 um and 3 um.

M5 and M6 therefore got gain boosting. Each folding node drives a cascoded common-source NMOS booster with a 20 uA PMOS load biased from VBP, whose output drives the cascode gate. The booster input device sets the folding node near 0.3 V, and VBNC now biases the booster's own cascode. The gain rose to 70.6 dB at typical.

## 2 PMOS headroom at the slow corner

With M7 to M10 at 72 um the slow corner gave 60.8 dB. At 1.14 V and 105 C both PMOS devices sat on the edge of saturation (0.26 V of saturation voltage each, 0.54 V available). Widening M7 and M8 to 144 um and M9 and M10 to 108 um, with the bias replicas scaled to one ninth, raised the slow corner to 68.6 dB.

## 3 Results

The figures below were taken on the schematic with the ota_ac testbench.

| corner | dc_gain_db | ugf_hz | vcm_in_v | vcm_out_v |
|---|---|---|---|---|
| typical | 76.8 | 6.8e8 | 0.300 | 0.618 |
| slow | 68.6 | 5.2e8 | 0.285 | 0.594 |
| cold | 76.0 | 7.7e8 | 0.285 | 0.588 |
| fast | 79.5 | 8.6e8 | 0.315 | 0.644 |

The output common mode lies 13 to 24 mV above VCMO, which is the error of the VBCM replica. The boosters add 40 uA, so the amplifier with its bias and dividers draws 0.88 mA at typical (1.06 mW), slightly above its share of the power budget.
