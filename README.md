# Bobrec

Bobrec is a switched-capacitor capacitance-to-voltage front end for a
differential capacitive MEMS sensor, built on the IHP SG13G2 open PDK with its
1.2 V devices. A 0.6 V excitation step on the sensor's rotor moves the
imbalance charge of the two stators into a fully differential charge
amplifier, which settles within one 10 MHz sample clock to
OUTP - OUTN = dC x 0.6 V / Cf. Two pin-selected ranges map +-0.5 pF
(Cf = 0.75 pF) or +-2 pF (Cf = 3 pF) to +-0.4 V. The amplifier is a
recycling folded cascode whose split PMOS inputs and 1:3 NMOS mirrors make
the current of a plain folded cascode's idle branches do signal work. A
6-bit capacitor DAC cancels the sensor's imbalance at rest, set by a
SystemVerilog successive-approximation search through a StrongARM
comparator at start-up and after every range change.

## 1 Block diagram

The analog top `frontend` holds every block; the top cell `bobrec` joins it
to the SAR, which runs inside ngspice through d_cosim and Verilator.

```
              VEXC                      CLK        RANGE  RST_N
               |                         |           |      |
        +------+------+            +-----+-----+     |      |
 ROT <--+ excitation  |            | clockgen  +--phases--> all switches
        |  1.5 pF refs|            +-----+-----+     |      |
        +--+------+---+                  | STRB      |      |
           |      |    +----------+      |      +----+------+--+
 INP ------+------+----+ feedback +--+   v      |      sar     |
 INN ------+------+----+ 0.75/3 pF|  |  comparator -->  (d_cosim)|
           |      |    +----------+  |   ^      +--+--------+--+
        +--+------+--+   +--------+  |   |         |        |
        |   capdac   |   | ota_core|--+---+--> OUTP, OUTN   READY
        | 6 bit, DAC |<--+ RFC OTA |                         
        +------------+ D | + CMFB  |<-- bias (IREF, VCMI, VCMO)
                         +---------+
```

## 2 Set-up

Two commands do all the set-up on a machine that has the tools of section 5.

| command | what it does |
|---|---|
| `make sim` | builds the logic model and runs the whole circuit at the typical corner (the `convert` bench) |
| `make test` | builds everything, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the project uses and calls `make test`.

## 3 Results

RESULTS_TABLE

## 4 Status

STATUS

## 5 Tools

The project needs `signoff`, the sign-off command installed on this machine,
which judges every row of the specification. Only its last line, SIGNOFF
PASS, is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`. It also needs ngspice 45 with the IHP SG13G2 models under
`$PDK_ROOT`, Verilator with ngspice's `vlnggen` script, Icarus Verilog,
GNU make and Python 3 with numpy and pytest.
