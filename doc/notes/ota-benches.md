# Amplifier testbenches

## 1 Control node in phi2

In phi2 the CMFB control node connects only to capacitors, so it has no DC level. The ota_ac, loop and noise testbenches reach it by its flattened name inside ota_core and tie it through 1 GH to VBCM plus the output common-mode error, which is the level the refresh settles to. The cmloop testbench breaks the loop at that node and places rfc_ota and sc_cmfb as separate cells for that reason.

## 2 Noise analysis with a save list

The noise testbench first aborted with "Too many iterations without convergence" although the operating point alone converged. The cause was the save list in the control block. With no save list the analysis runs, and the total from the deck agrees with the noise integration within 1 uV.

## 3 Poly resistor noise

A divider of two rppd units (w = 0.5 um, l = 57 um) was run in .noise at typical. Its white floor of 15.6 nV/sqrt(Hz) matches 4kT of 14.6 kohm, which is half of the 29.2 kohm unit, so rppd makes thermal noise in .noise. Flicker noise shows below 10 kHz.

## 4 Common-mode recovery after reset

The cmreset testbench runs the amplifier in its switched-capacitor network with the real clock generator, from an operating point with 150 ns of reset. It prints the output common-mode error against VCMO 48 ns into phi2 of cycles 6 and 16 after release and of cycle 28 as the final value, together with the input common mode. Each figure starts at an out-of-range value, so a measure that fails shows as a failure and never as zero.
