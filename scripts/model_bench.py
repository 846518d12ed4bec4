# ----------------------------------------------------------------------------
# model_bench.py    model fit at a corner and its agreement
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
# The model holds the design's intent, so a slip in a netlist shows up as
# disagreement. Capacitors are the kit's MIM at these sizes, measured at the
# corner.
FEEDBACK_UNIT   = "w=22.31u l=22.31u"      # 0.75 pF
FEEDBACK_UNITS  = (1, 4)                   # 0.5 pF and 2 pF ranges
DAC_UNIT        = "w=1.72u l=1.72u"        # 4.71 fF
REFERENCE_CAP   = "w=31.57u l=31.57u"      # 1.5 pF
CORRECTION_CAP  = "w=18.2u l=18.2u"        # 0.5 pF, input correction
DAC_UNITS_SIDE  = 63
SENSOR_SIDE_PF  = 1.5                      # board sensor, each stator
PAD_PF          = 0.5                      # board pin
OTA_INPUT_PF    = 0.3                      # architecture's loop budget
VEXC_V          = 0.6

# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------
PERIOD_NS   = 100.0
SAMPLE_NS   = 49.0                         # strobe side of phi2, as convert
STEP_NS     = 48.0                         # excitation step to that sample
REST_PF     = 0.3
HELD_CODE   = 47                           # calibration's code at 0.3 pF rest
FULL_SCALE  = (0.5, 2.0)
RAMP_POINTS = 9
OFFSET_CODES = (31, 32)                    # -2 and +2 units around zero


class BenchError(Exception):
    pass


def ramp(range_index):
    span = FULL_SCALE[range_index]
    return [REST_PF + span * (2.0 * k / (RAMP_POINTS - 1) - 1.0) for k in range(RAMP_POINTS)]


def dac_pf(code, unit_ff):
    return 2.0 * (2.0 * code - 63.0) * unit_ff * 1e-3


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """name = number lines of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1)] = value
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{where}: no figure {name}")
    return found[name]


def ngspice(deck_text, name, folder):
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    text = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}, see {log}")
    return text


def cells(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def probes(deck_text, netlist):
    """Inner nets of the core named as the netlist has them.

    The extracted core is flat, so Xcore.Xicm.VL of the schematic is
    Xcore.xicm_vl there.
    """
    text = Path(netlist).read_text()
    body = text[text.lower().index(".subckt ota_core"):]
    body = body[:body.lower().index(".ends")]
    if re.search(r"^xicm\s", body, re.IGNORECASE | re.MULTILINE):
        return deck_text
    return re.sub(r"(Xcore)\.(X\w+)\.(\w+)",
                  lambda m: f"{m.group(1)}.{m.group(2).lower()}_{m.group(3).lower()}", deck_text)


def without_includes(deck_text):
    """A project bench deck without its title and its own includes."""
    lines = deck_text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join(body) + "\n"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
TRANSFER_LEVELS = (-0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45)
SERVO = ("VOL='V(VCMI) + (V(OUTN) - V(OUTP))/2'", "VOL='V(VCMI) + (V(OUTP) - V(OUTN))/2'")
SERVO_OFFSET = ("VOL='V(VCMI) + (V(OUTN) - V(OUTP) + vx)/2'",
                "VOL='V(VCMI) + (V(OUTP) - V(OUTN) - vx)/2'")


def amplifier(header, netlist, folder):
    """Open-loop DC gain from the ota_ac bench, and the swing limit from the
    static transfer with the same bench's servo moved by vx, so that the
    output sits near vx."""
    body = without_includes((ROOT / "bench" / "ota_ac.spice").read_text())
    text = ngspice("model open-loop gain\n" + cells(header, netlist) + probes(body, netlist),
                   "gain", folder)
    gain_db = need(figures(text), "dc_gain_db", "gain run")

    for old, new in zip(SERVO, SERVO_OFFSET):
        if body.count(old) != 1:
            raise BenchError("the ota_ac bench's servo has changed")
        body = body.replace(old, new)
    levels = " ".join(f"{level:g}" for level in TRANSFER_LEVELS)
    control = f""".param vx=0
.control
save V(OUTP) V(OUTN) V(INP) V(INN)
foreach level {levels}
  alterparam vx = $level
  reset
  op
  let vid = V(INP) - V(INN)
  let vod = V(OUTP) - V(OUTN)
  echo "transfer $&vod $&vid"
end
.endc
.end
"""
    body = body[:body.index(".control")] + control
    text = ngspice("model amplifier transfer\n" + cells(header, netlist) + probes(body, netlist),
                   "transfer", folder)
    points = [tuple(map(float, line.split()[1:3])) for line in text.splitlines()
              if line.startswith("transfer ")]
    if len(points) != len(TRANSFER_LEVELS):
        raise BenchError(f"transfer run gave {len(points)} of {len(TRANSFER_LEVELS)} points")
    return gain_db, fit_swing(points, gain_db)


NO_SWING_LIMIT_V = 10.0


def fit_swing(points, gain_db):
    """Swing limit of v = S tanh(A vin / S) through the widest pair of points.

    A is the AC gain at zero; the odd part of the two widest points gives how
    far the input they need exceeds v / A, which atanh(x) / x matches at
    x = v / S. No excess leaves the amplifier linear.
    """
    gain = 10.0 ** (gain_db / 20.0)
    output = np.array([p[0] for p in points])
    needed = np.array([p[1] for p in points])
    top, bottom = int(np.argmax(output)), int(np.argmin(output))
    if output[top] < 0.2 or output[bottom] > -0.2:
        raise BenchError("transfer run does not span the output")
    swing = 0.5 * (output[top] - output[bottom])
    excess = 0.5 * (needed[top] - needed[bottom]) / (swing / gain)
    if not math.isfinite(excess) or excess <= 0:
        raise BenchError("transfer run gave no usable input")
    if excess <= 1.0 + 1e-6:
        return NO_SWING_LIMIT_V
    low, high = 1e-9, 1.0 - 1e-15
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.atanh(middle) / middle > excess:
            high = middle
        else:
            low = middle
    return swing / (0.5 * (low + high))


def comparator_offset(header, netlist, folder):
    body = without_includes((ROOT / "bench" / "comparator.spice").read_text())
    text = ngspice("model comparator offset\n" + cells(header, netlist) + body,
                   "comparator", folder)
    return need(figures(text), "offset_mv", "comparator run")


def capacitors(header, folder):
    deck = f"""model MIM units at the corner
.include {header}
VF   nf  0  DC 0 AC 1
XCF  nf  0  cap_cmim {FEEDBACK_UNIT}
VU   nu  0  DC 0 AC 1
XCU  nu  0  cap_cmim {DAC_UNIT}
VR   nr  0  DC 0 AC 1
XCR  nr  0  cap_cmim {REFERENCE_CAP}
VI   ni  0  DC 0 AC 1
XCI  ni  0  cap_cmim {CORRECTION_CAP}
.control
ac lin 1 1meg 1meg
let feedback_unit_pf = 1e12*mag(i(vf))/(2*pi*1e6)
let dac_unit_ff = 1e15*mag(i(vu))/(2*pi*1e6)
let reference_pf = 1e12*mag(i(vr))/(2*pi*1e6)
let correction_pf = 1e12*mag(i(vi))/(2*pi*1e6)
echo "feedback_unit_pf = $&feedback_unit_pf"
echo "dac_unit_ff = $&dac_unit_ff"
echo "reference_pf = $&reference_pf"
echo "correction_pf = $&correction_pf"
.endc
.end
"""
    found = figures(ngspice(deck, "capacitors", folder))
    return (need(found, "feedback_unit_pf", "capacitor run"),
            need(found, "dac_unit_ff", "capacitor run"),
            need(found, "reference_pf", "capacitor run"),
            need(found, "correction_pf", "capacitor run"))


STEP_DECK = """model settling of the phi2 network
{cells}
* ----------------------------------------------------------------------------
* Phi2 network of one range
* ----------------------------------------------------------------------------
* Amplifier and feedback sit in phi2. The excitation block alone moves from
* phi1 to phi2 at 10 ns, so the rotor, EXC and EXCB step as in a cycle.
.subckt stepnet VDD VSS OUTP OUTN RNG RNGB XPH1 XPH1B XPH2 XPH2B cp=1.5p cn=1.5p
IREF   VDD   IREF  20u
RIREF  VDD   IREF  1meg
VEXCS  VEXCS VSS   {vexc}
REXC   VEXCS VEXC  1
CEXC   VEXC  VSS   100n

Xbias  VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore  VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR VSS VDD VDD VSS
+ VDD VSS VSS VDD VSS VDD VDD ota_core
Xfb    VDD VSS INP INN OUTP OUTN VCMI VCMO VSS VDD VSS VDD RNG RNGB feedback
Xexc   VDD VSS VEXC ROT EXC EXCB INP INN XPH1 XPH1B XPH2 XPH2B excitation
Xdac   VDD VSS INP INN EXC EXCB VDD VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD
+ capdac
Xcmp   VDD VSS OUTP OUTN VSS CMPQ CMPQB comparator

* sensor, pins and next stage
CSENP  ROT   INP   {{cp}}
CSENN  ROT   INN   {{cn}}
CROT   ROT   VSS   1p
CPINP  INP   VSS   0.5p
CPINN  INN   VSS   0.5p
CLP    OUTP  VSS   0.5p
CLN    OUTN  VSS   0.5p

* DC levels of the floating nodes
LSP    INP   VCMI  1G
LSN    INN   VCMI  1G
ECM    SERVOC VSS VOL='V(VBCM) + (V(OUTP) + V(OUTN))/2 - V(VCMO)'
LCM    SERVOC Xcore.VCMFB  1G
* The input correction's held nodes at their levels of the end of phi1,
* with its integrator closed on itself
LVR    Xcore.Xicm.VR   VCMI           1G
LQ     Xcore.Xicm.Q    VICR           1G
LVL    Xcore.Xicm.X    Xcore.Xicm.VL  1G
LVH    Xcore.Xicm.VLH  Xcore.Xicm.VL  1G
LRH    Xcore.Xicm.VH   VICR           1G
.ends stepnet

* ----------------------------------------------------------------------------
* Supplies and excitation phases
* ----------------------------------------------------------------------------
VDD    VDD   0  {{vdd}}
VSS    VSS   0  0
VPH1   PH1   0  PWL(0 {{vdd}} 10n {{vdd}} 10.5n 0)
VPH1B  PH1B  0  PWL(0 0 10n 0 10.5n {{vdd}})
VPH2   PH2   0  PWL(0 0 10.5n 0 11n {{vdd}})
VPH2B  PH2B  0  PWL(0 {{vdd}} 10.5n {{vdd}} 11n 0)

* 0.5 pF step in the 0.5 pF range, 2 pF in the 2 pF range
X0  VDD VSS OUTP0 OUTN0 VSS VDD PH1 PH1B PH2 PH2B stepnet cp=1.75p cn=1.25p
X1  VDD VSS OUTP1 OUTN1 VDD VSS PH1 PH1B PH2 PH2B stepnet cp=2.5p  cn=0.5p

.option klu
.control
save v(outp0) v(outn0) v(outp1) v(outn1)
tran 0.05n {stop}n 0 0.05n
wrdata step.txt v(outp0,outn0) v(outp1,outn1)
.endc
.end
"""

STEP_START_NS = 10.5
STEP_STOP_NS  = 150.0
FINAL_NS      = (80.0, 120.0)


def settling(header, netlist, folder):
    deck = STEP_DECK.format(cells=cells(header, netlist), vexc=VEXC_V, stop=STEP_STOP_NS)
    deck = probes(deck, netlist)
    ngspice(deck, "step", folder)
    data = read_columns(folder / "step.txt", 4)
    time_ns = data[:, 0] * 1e9
    return [fit_settling(time_ns - STEP_START_NS, data[:, column])
            for column in (1, 3)]


def read_columns(path, count):
    if not path.exists():
        raise BenchError(f"no waveform {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"unreadable waveform {path.name}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < count:
        raise BenchError(f"waveform {path.name} has {data.shape} values")
    return data


def fit_settling(time_ns, vout):
    """Main constant, tail share and tail constant of a step response.

    The final value is a line fitted from 80 ns to 120 ns and taken back to
    each time, because the bench's DC paths let the output drift slowly (by
    about 0.1 % in 100 ns at the fast corner), which a clocked phi2 never
    sees. The error from it falls from 10 % to 1 % on the main constant. What is left from five main
    constants after the 1 % point to 60 ns, while above 0.002 %, is fitted as
    one exponential, the tail, whose share is its
    value at the step; a tail no slower than twice the main constant, or an
    error that changes sign there, is taken as none.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    vout = np.asarray(vout, dtype=float)
    after = time_ns >= 0.0
    time_ns, vout = time_ns[after], vout[after]
    if time_ns.size < 20 or time_ns[-1] < FINAL_NS[1]:
        raise BenchError("step response too short")
    last = (time_ns >= FINAL_NS[0]) & (time_ns <= FINAL_NS[1])
    slope, intercept = np.polyfit(time_ns[last], vout[last], 1)
    final = intercept + slope * np.mean(time_ns[last])
    if abs(final) < 1e-3:
        raise BenchError("step response has no final value")
    error = 1.0 - vout / (intercept + slope * time_ns)

    def crossing(level):
        outside = np.nonzero(np.abs(error[time_ns < FINAL_NS[0]]) >= level)[0]
        if outside.size == 0 or time_ns[outside[-1]] >= FINAL_NS[0] - 1.0:
            raise BenchError(f"step response never settles to {level:g}")
        return time_ns[outside[-1] + 1]

    t10, t1 = crossing(0.1), crossing(0.01)
    if t1 <= t10:
        raise BenchError("step response settles out of order")
    tau = (t1 - t10) / math.log(10.0)

    tail, tail_ns = 0.0, tau
    window = (time_ns >= t1 + 5.0 * tau) & (time_ns < 60.0) & (np.abs(error) > 2e-5)
    if np.count_nonzero(window) >= 10 and np.all(error[window] > 0):
        slope, intercept = np.polyfit(time_ns[window], np.log(error[window]), 1)
        if slope < 0 and -1.0 / slope > 2.0 * tau:
            tail_ns = -1.0 / slope
            tail = min(math.exp(intercept), 1.0)
    return {"tau_ns": tau, "tail": tail, "tail_ns": tail_ns, "final_v": final}


# ----------------------------------------------------------------------------
# Front end with the code held
# ----------------------------------------------------------------------------
# The cell netlist holds `capdac` alone, so the front end's capdac_split is
# taken from the project's DAC netlist, whose other subcircuits ngspice then
# ignores as redefinitions. Both are schematic, since the DAC is not drawn.
FRONTEND_DECK = """{title}
{cells}.include {root}/spice/capdac.spice
.include {root}/spice/frontend.spice
.include {root}/bench/sensor.inc

* ----------------------------------------------------------------------------
* Pins and references
* ----------------------------------------------------------------------------
Vdd      vdd       0 {{vdd}}
Vclk     clk_src   0 PULSE(0 {{vdd}} 100n 0.5n 0.5n 49.5n 100n)
Rclk     clk_src   clk 50
Vrst     rst_src   0 PWL(0 0 230n 0 231n {{vdd}})
Rrst     rst_src   rst_n 1k
Rrange   range     0 1k
Vexc_src vexc_src  0 {vexc}
Rexc     vexc_src  vexc 1
Cexc     vexc      0    100n
Iref     0         iref 20u
Riref    iref      0    1Meg
Cpad_p   inp       0 0.5p
Cpad_n   inn       0 0.5p
Cpad_rot rot       0 1p
Cload_p  outp      0 0.5p
Cload_n  outn      0 0.5p
Cload_r  ready     0 0.2p
Cload_c  calsat    0 0.2p

Xfe vdd 0 clk rst_n range iref vexc rot inp inn outp outn ready calsat
+   lclk lrstn lrange lcmp ldp5 ldp4 ldp3 ldp2 ldp1 ldp0 ldn5 ldn4 ldn3 ldn2 ldn1 ldn0
+   lready lcalsat lrsel lsen frontend

* ----------------------------------------------------------------------------
* Logic side, held by sources
* ----------------------------------------------------------------------------
{logic}
Vsen lsen 0 0
Vsat lcalsat 0 0

* ----------------------------------------------------------------------------
* Sensor states, one a cycle, moved in phi1
* ----------------------------------------------------------------------------
{sensor}
.option klu

* Every sample is read 49 ns into phi2, where the output has settled, so
* the default relative tolerance and a 0.5 ns step limit are used. At the
* typical corner they moved the samples by less than 25 uV and the fitted
* shift by less than 10 uV, at 40 % of the CPU time.
.option reltol=1e-3

.control
save v(outp) v(outn) v(inp) v(inn)
tran 0.2n {stop}n 0 0.5n
let vod = v(outp) - v(outn)
let vic = 0.5*(v(inp) + v(inn))
{samples}.endc
.end
"""


def pwl(values):
    """Source levels of one value a cycle, each changed in phi1 before its cycle."""
    points = [f"0 {values[0]}"]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            change = cycle * PERIOD_NS + 75.0
            points.append(f"{change:g}n {values[cycle - 1]}")
            points.append(f"{change + 0.5:g}n {values[cycle]}")
    return "PWL(" + " ".join(points) + ")"


def frontend_deck(title, header, netlist, schedule):
    """A deck of the front end that runs one entry of the schedule a cycle.

    Each entry is (range, code, dc_pf, ready); entry k is in force from the
    phi1 before the k-th rise of CLK, at (k + 1) x 100 ns, and its output is
    printed 49 ns into that phi2 as sample_k.
    """
    logic = []
    for bit in range(5, -1, -1):
        levels = [("{vdd}" if (code >> bit) & 1 else "0") for _, code, _, _ in schedule]
        logic.append(f"Vd{bit} ldp{bit} 0 {pwl(levels)}")
        logic.append(f"Vdn{bit} ldn{bit} 0 {pwl(levels)}")
    logic.append(f"Vrsel lrsel 0 {pwl(['{vdd}' if r else '0' for r, _, _, _ in schedule])}")
    logic.append(f"Vrdy lready 0 {pwl(['{vdd}' if ready else '0' for _, _, _, ready in schedule])}")
    logic = "\n".join(logic)

    states = sorted({dc for _, _, dc, _ in schedule})
    sensor = []
    for index, dc in enumerate(states):
        control = pwl(["1" if entry[2] == dc else "0" for entry in schedule])
        cp, cn = 1.5 + dc / 2.0, 1.5 - dc / 2.0
        sensor.append(f"Vs{index} ctl{index} 0 {control}")
        sensor.append(f"Xs{index} rot inp inn ctl{index} sensor_state cp={cp:.6f}p cn={cn:.6f}p")
    samples = []
    for cycle in range(len(schedule)):
        at = (cycle + 1) * PERIOD_NS + SAMPLE_NS
        before = (cycle + 1) * PERIOD_NS - 2.0
        samples.append(f"meas tran sample_{cycle} find vod at={at:g}n\n")
        samples.append(f"meas tran reset_{cycle} find vic at={before:g}n\n")
        samples.append(f"meas tran held_{cycle} find vic at={at:g}n\n")
    stop = (len(schedule) + 1) * PERIOD_NS
    text = FRONTEND_DECK.format(title=title, cells=cells(header, netlist), root=ROOT,
                                vexc=VEXC_V, logic=logic, sensor="\n".join(sensor),
                                samples="".join(samples), stop=f"{stop:g}")
    return text


def run_frontend(title, header, netlist, schedule, name, folder):
    """Differential output at each sample, and the summing nodes' common-mode
    shift from the end of phi1 to the sample."""
    text = ngspice(frontend_deck(title, header, netlist, schedule), name, folder)
    found = figures(text)
    outputs, shifts = [], []
    for cycle in range(len(schedule)):
        outputs.append(need(found, f"sample_{cycle}", f"{name} run"))
        shifts.append(need(found, f"held_{cycle}", f"{name} run")
                      - need(found, f"reset_{cycle}", f"{name} run"))
    return outputs, shifts


def run_schedule():
    """The cycles of the front-end run and the cycles that it measures.

    Each range starts at rest with the code of a 0.3 pF rest and READY low
    for the wait that the logic would keep, then high. The ramp follows, and
    then balance with the codes either side of zero in turn, whose last four
    cycles give the offset and the summing nodes' common-mode shift. Balance
    comes after the ramp because the input common mode is still settling
    for the first 30 cycles after start-up.
    """
    schedule, balance, points = [], [], []
    for rng, warmup, waiting in ((0, 16, 12), (1, 4, 2)):
        schedule += [(rng, HELD_CODE, REST_PF, cycle >= waiting) for cycle in range(warmup)]
        for dc in ramp(rng):
            points.append(len(schedule))
            schedule.append((rng, HELD_CODE, dc, True))
        schedule += [(rng, OFFSET_CODES[cycle % 2], 0.0, True) for cycle in range(4)]
        balance.append(list(range(len(schedule) - 4, len(schedule))))
    return schedule, balance, points


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def summing_node_pf(reference_pf, correction_pf, dac_unit_ff):
    return (SENSOR_SIDE_PF + PAD_PF + OTA_INPUT_PF + reference_pf + correction_pf
            + DAC_UNITS_SIDE * dac_unit_ff * 1e-3)


def split_offsets(offset_mv, feedback_pf, summing_pf):
    """Amplifier offset (mV at its input) and injected charge (fC) from the
    output offsets of the two ranges, which are Vos (1 + Cs/Cf) + Q/Cf."""
    (v0, v1), (c0, c1) = offset_mv, feedback_pf
    if abs(1.0 / c0 - 1.0 / c1) < 1e-9:
        raise BenchError("the two ranges have the same feedback")
    slope = (v0 - v1) / (1.0 / c0 - 1.0 / c1)
    amplifier = v0 - slope / c0
    return amplifier, slope - amplifier * summing_pf


def parameters(gain_db, swing_v, caps, steps, offsets_mv, shifts_mv, comparator_mv):
    feedback_unit, dac_unit, reference, correction = caps
    feedback = tuple(units * feedback_unit for units in FEEDBACK_UNITS)
    summing = summing_node_pf(reference, correction, dac_unit)
    amplifier, charge = split_offsets(offsets_mv, feedback, summing)
    return {
        "VEXC_V": VEXC_V,
        "CF0_PF": feedback[0],
        "CF1_PF": feedback[1],
        "CU_FF": dac_unit,
        "CSUM_PF": summing,
        "GAIN_VV": 10.0 ** (gain_db / 20.0),
        "SWING_V": swing_v,
        "TSAMPLE_NS": STEP_NS,
        "TAU0_NS": steps[0]["tau_ns"],
        "TAIL0": steps[0]["tail"],
        "TAIL0_NS": steps[0]["tail_ns"],
        "TAU1_NS": steps[1]["tau_ns"],
        "TAIL1": steps[1]["tail"],
        "TAIL1_NS": steps[1]["tail_ns"],
        "VCM0_MV": shifts_mv[0],
        "VCM1_MV": shifts_mv[1],
        "VOS_AMP_MV": amplifier,
        "QINJ_FC": charge,
        "VOS_CMP_MV": comparator_mv,
    }


def write_parameters(values, path):
    lines = [f"    .{name:<11}({value:.9g})" for name, value in values.items()]
    path.write_text(",\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def run_model(points, params_folder, folder):
    """Model outputs in V for (range, code, dc_pf) points, through Icarus."""
    if not points:
        raise BenchError("no points for the model")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    (folder / "points.txt").write_text(
        "".join(f"{rng} {code} {dc:.9f}\n" for rng, code, dc in points))
    image = folder / "ramp_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(params_folder), "-o", str(image),
         str(ROOT / "model" / "frontend_model.sv"), str(ROOT / "model" / "ramp_tb.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed on the model:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    outputs = {}
    for line in run.stdout.splitlines():
        match = re.match(r"point (\d+) vout_v = (\S+)$", line)
        if match:
            outputs[int(match.group(1))] = float(match.group(2))
    if run.returncode != 0 or sorted(outputs) != list(range(len(points))):
        raise BenchError(f"the model gave {len(outputs)} of {len(points)} points")
    return [outputs[index] for index in range(len(points))]


def worst_error_mv(transistors, model):
    if len(transistors) != len(model) or not transistors:
        raise BenchError("the ramps differ in length")
    return max(abs(a - b) for a, b in zip(transistors, model)) * 1e3


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run through signoff", file=sys.stderr)
        return 1
    try:
        gain_db, swing_v = amplifier(header, netlist, folder)
        caps = capacitors(header, folder)
        comparator_mv = comparator_offset(header, netlist, folder)
        steps = settling(header, netlist, folder)

        schedule, balance, points = run_schedule()
        outputs, shifts = run_frontend("model ramp on transistors", header, netlist,
                                       schedule, "ramp", folder)
        offsets_mv = tuple(1e3 * np.mean([outputs[k] for k in cycles]) for cycles in balance)
        shifts_mv = tuple(1e3 * np.mean([shifts[k] for k in cycles]) for cycles in balance)

        values = parameters(gain_db, swing_v, caps, steps, offsets_mv, shifts_mv,
                            comparator_mv)
        write_parameters(values, folder / "model_params.svh")

        transistors = [outputs[k] for k in points]
        inputs = [schedule[k][:3] for k in points]
        model = run_model(inputs, folder, folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(folder / "ramp_points.txt", "w") as table:
        table.write("range code dc_pf transistors_v model_v input_cm_shift_mv\n")
        for (rng, code, dc), a, b, k in zip(inputs, transistors, model, points):
            table.write(f"{rng} {code} {dc:.4f} {a:.6f} {b:.6f} {1e3 * shifts[k]:.3f}\n")
    half = len(points) // 2
    print(f"open_loop_gain_db = {gain_db:.3f}")
    print(f"swing_limit_v = {swing_v:.4f}")
    print(f"feedback_unit_pf = {caps[0]:.5f}")
    print(f"dac_unit_ff = {caps[1]:.4f}")
    print(f"comparator_offset_mv = {comparator_mv:.4f}")
    print(f"tau_range0_ns = {steps[0]['tau_ns']:.4f}")
    print(f"tau_range1_ns = {steps[1]['tau_ns']:.4f}")
    print(f"tail_range0 = {steps[0]['tail']:.6f}")
    print(f"tail_range1 = {steps[1]['tail']:.6f}")
    print(f"offset_range0_mv = {offsets_mv[0]:.4f}")
    print(f"offset_range1_mv = {offsets_mv[1]:.4f}")
    print(f"input_cm_shift_range0_mv = {shifts_mv[0]:.4f}")
    print(f"input_cm_shift_range1_mv = {shifts_mv[1]:.4f}")
    print(f"error_range0_mv = {worst_error_mv(transistors[:half], model[:half]):.4f}")
    print(f"error_range1_mv = {worst_error_mv(transistors[half:], model[half:]):.4f}")
    print(f"error_mv = {worst_error_mv(transistors, model):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
