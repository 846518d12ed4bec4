# Gain ratio and the summing nodes' common mode

The figures of this note come from schematic runs on the circuits of commits f88e3db and 48ec12e. The input common-mode feedback that it names as open has been built since (note on the input common mode), and the present gain ratio, on the extracted core, is in the README's results.

The gain ratio between the ranges reads 0.74 % low at the typical corner and 1.06 % low at the fast corner (`convert`, schematic, nominal devices), against a 1 % limit. A charge budget at INP in a range-1 run with a 2 pF step (currents through zero-volt sources at each block's INP pin, integrated over the amplification phase) found every block's charge as expected for its capacitance. The error is in the voltage the sensor sees. The summing nodes' common mode falls by 15 mV in that phase, so the sensor is driven by 0.615 V instead of 0.6 V.

The common mode of the summing nodes follows the output common mode through the feedback capacitors, by Cf/Ctotal (about 0.43 in the 2 pF range and 0.16 in the 0.5 pF range). The output common mode is not constant from phi1 to phi2. In a `convert` run at the typical corner it dropped by 2.4 mV from phi1 to phi2 with the sensor at rest, and by 7.6 mV and 11.9 mV with +2 pF and -2 pF of signal. The input common mode dropped by 1.1, 3.3 and 5.1 mV with it. The switched-capacitor CMFB has no gain in its sensing path. The control node follows the output common mode through the sense capacitors, attenuated by the gate capacitance of M9 and M10, so whatever change of control voltage the output stage needs at full swing appears at least as large on the output common mode. Because the coupling is four times larger in the 2 pF range, the error does not cancel in the ratio.

At the MIM corners the same path carries the reference capacitors' common-mode charge (case 1 of the second plan review), which adds about 0.3 % at the fast corner.

The CMFB rework described in the note on CMFB reset (replica VBCM, larger refresh capacitors) brought the ratio to 0.46 % at the typical corner and 0.96 % at the fast corner, which meets the limit with almost no margin (`signoff run signoff/bobrec.toml`, schematic). Two further fixes are open. The output common mode can be made to hold through the phase (a CMFB that senses with less attenuation, an output stage whose common-mode current does not change with swing), or the summing nodes' common mode can be held directly by input common-mode feedback. Neither is built yet, and the pending list carries the input common-mode feedback.
