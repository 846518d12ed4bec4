# Transmission gate channel-length parameters

The transmission gate was first written with its channel lengths as parameters `ln` and `lp`. Every instance failed to netlist with "Expression err: ln", because ngspice reads `ln` in a parameter expression as its natural-logarithm function. A test resistor whose value was `{ln+0}` netlisted without complaint and came out as 1e-12 ohm, so the name can also fail silently.

The lengths are therefore named `lnmos` and `lpmos`. The widths stay `wn` and `wp`, and `ng` sets the finger count of both devices. Any instance written as `ln=` or `lp=` must be changed to the new names.
