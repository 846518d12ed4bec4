# Logic under d_cosim

## 1 Library name from vlnggen

The first build left a library called `.so` in the working folder. The vlnggen script names its output after the first argument that ends in `.v` and finds none among SystemVerilog sources, so the base name stays empty. The Makefile therefore runs vlnggen on `rtl/sar.sv` and `rtl/sar_cosim.sv` with `--top-module sar_cosim` in a fresh `build/cosim` folder and renames the result to `sar_cosim.so`. The folder is emptied first because a stale `inputs.h` there stops vlnggen. The script's ngspice session exits with status 0 even when Verilator fails, so the Makefile checks that the library exists.

## 2 Outputs before the first input event

In a smoke run the DAC bits read 000000 from the operating point until the first clock edge, not the reset value 100000. d_cosim evaluates the model only when an input changes, and the digital outputs start at 0. When any d_cosim input is high at time zero (PH1 is, since the clock starts low), the adc_bridge reports it at time zero and the reset values reach the analog side after the model's 1 ns output delay, about 1.5 ns into the transient with 0.5 ns bridge edges. A deck that needs the reset code in its operating point must therefore set it by other means.

## 3 Bridge delays

The input bridge adds 1 ns and d_cosim another 1 ns by default, so the code starts to move about 2 ns after PH1 crosses VDD/2 and has settled 0.5 ns later. This lies well inside phi1, which lasts about 38 ns.
