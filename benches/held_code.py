#!/usr/bin/env python3
"""Calibrate the whole filter from reset, then run a small-signal analysis at the code it holds.

Run by signoff as a command bench: `held_code.py ac` or `held_code.py noise`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open")

CAL_END = 4.0e-6  # DONE 3.86 us in: reset release at 0.2 us, first edge 10 ns later, 74 periods

# The step is left to the error control up to 10 ns: at tt the code and DONE
# came out the same as with 1 ns, and the transient took 21% less time.

ANALYSES = {
    "ac": """
.control
ac dec 100 1k 100meg
let gain_db = db(v(outp) - v(outn))
wrdata gain_db.txt gain_db
meas ac dc_gain_db find gain_db at=1k
let target = dc_gain_db - 3
meas ac fc when gain_db=$&target fall=1
meas ac g40_db find gain_db at=40meg
let fc_mhz = fc / 1e6
let fc_err_pct = (fc / 10e6 - 1) * 100
let att40_db = dc_gain_db - g40_db
print fc_mhz fc_err_pct dc_gain_db att40_db
.endc
""",
    "noise": """
.control
noise v(outp,outn) vinp dec 50 1meg 20meg
wrdata onoise_spectrum.txt noise1.onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
""",
}


def values(text):
    """{name: value} of the lines 'name = number' that ngspice prints; a line that says 'failed' is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if word.lower() == "failed" or re.search(r"\bfailed\b", line, re.I):
            raise RuntimeError(f"the measure {name} failed")
        if re.fullmatch(NUMBER, word):
            found[name] = float(word)
    return found


def code_of(found, vdd):
    """The 5-bit code from the held control lines, each required to sit within 10% of a rail."""
    code = 0
    for bit in range(5):
        name = f"code{bit}"
        if name not in found:
            raise RuntimeError(f"the calibration run printed no {name}")
        level = found[name] / vdd
        if 0.1 < level < 0.9:
            raise RuntimeError(f"{name} sits at {found[name]:.3f} V, between the rails")
        code |= (level >= 0.9) << bit
    return code


def simulate(deck, folder):
    path = folder / deck[0]
    path.write_text(deck[1])
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERRORS.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {path.name}; see {path.stem}.log")
    return done.stdout


def common(header, netlist):
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                      *(f'.include "{BENCHES.parent / "spice" / name}"' for name in ("lpf_biquad.spice", "lpf_replica.spice", "lpf_top.spice"))])


CLOCK_LINE = ".param tclk=50n duty=0.5\n"


def clock_duty():
    """The fixture clock's duty cycle: SIGNOFF_DUTY (a --at parameter) or 0.5."""
    word = os.environ.get("SIGNOFF_DUTY", "0.5")
    try:
        duty = float(word)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_DUTY is {word!r}, not a number") from None
    if not 0.3 <= duty <= 0.7:
        raise RuntimeError(f"a duty cycle of {duty:g} is outside 0.3 to 0.7")
    return duty


def calibration_deck(header, netlist, controller, duty=0.5):
    fixture = (BENCHES / "fixture.inc").read_text().replace("$ROOT/build/rtl/lpf_cal_ctrl.vvp", controller)
    if CLOCK_LINE not in fixture:
        raise RuntimeError("the fixture has no clock line to set the duty cycle on")
    fixture = fixture.replace(CLOCK_LINE, f".param tclk=50n duty={duty:g}\n")
    measures = "\n".join(f".meas tran code{bit} find v(code{bit}) at={CAL_END:g}" for bit in range(5))
    return ("cal.sp", f"""* calibration from reset
{common(header, netlist)}
.param tramp=0.2u trst=0.2u a1=0 a2=0 f1=1meg f2=10meg ton=0
{fixture}
.options method=gear reltol=1e-4
.save v(done) {" ".join(f"v(code{bit})" for bit in range(5))}
.tran 0.2n {CAL_END:g} 0 10n
.meas tran tdone when v(done)={{vdd/2}} rise=1
{measures}
.end
""")


def held_deck(header, netlist, code, kind):
    return (f"{kind}.sp", f"""* {kind} at the held code
{common(header, netlist)}
.param code={code}
{(BENCHES / "held.inc").read_text()}
.options method=gear reltol=1e-4
{ANALYSES[kind]}
.end
""")


def main(kind):
    if kind not in ANALYSES:
        raise SystemExit(f"held_code.py takes one of {', '.join(ANALYSES)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])

    # ngspice lowers the case of a path in sim_args, so the controller is linked here
    controller = folder / "ctrl.vvp"
    controller.unlink(missing_ok=True)
    controller.symlink_to(BENCHES.parent / "build" / "rtl" / "lpf_cal_ctrl.vvp")

    calibrated = values(simulate(calibration_deck(header, netlist, "./ctrl.vvp", clock_duty()), folder))
    if "tdone" not in calibrated:
        raise RuntimeError("the calibration did not finish")
    code = code_of(calibrated, vdd)
    print(f"code = {code}")
    print(f"settled_us = {(calibrated['tdone'] - 0.2e-6) * 1e6:.4f}")

    measured = values(simulate(held_deck(header, netlist, code, kind), folder))
    wanted = {"ac": ("fc_mhz", "fc_err_pct", "dc_gain_db", "att40_db"), "noise": ("vn_uvrms",)}[kind]
    for name in wanted:
        if name not in measured:
            raise RuntimeError(f"the {kind} run printed no {name}")
        print(f"{name} = {measured[name]:.6g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (RuntimeError, KeyError) as error:
        sys.exit(f"held_code.py: {error}")
