"""Stand-in for ngspice on the delay-loop decks, in batch (-b DECK -o LOG) and pipe (-p DECK) mode."""

import math
import os
import pathlib
import re
import sys

# The comparator input is PATH_V + (-1)^chop GAIN sin(phase(code) - ZERO_DEG), reached through a lag
# of TAU from START_V above it, and each strobe decides its sign. The AC runs echo the ports' ratio
# as exp(j phase(code)). STAND_IN_NO_CHOP makes the chop swap nothing, and STAND_IN_FAIL_KLU fails
# the first transient of a deck on KLU.
GAIN = 0.1
ZERO_DEG = -89.6
PATH_V = 0.4e-3
START_V = 8e-3
TAU = 5e-9
STEP = 0.05e-9
VDD = 1.8


def phase_deg(code):
    return -70.0 - 0.7 * code


def target(code, chop):
    sign = 1 if chop == 0 or os.environ.get("STAND_IN_NO_CHOP") else -1
    return PATH_V + sign * GAIN * math.sin(math.radians(phase_deg(code) - ZERO_DEG))


def level(text):
    return 1 if text in ("$&vhigh", "{vdd}") else 0


def seconds(text):
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def pwl_points(text):
    """(time, level) pairs of an alter's [ ... ] or a netlist's pwl( ... )."""
    fields = text.split()
    return [(seconds(fields[k]), level(fields[k + 1])) for k in range(0, len(fields), 2)]


def at(points, time):
    value = points[0][1]
    for when, level_now in points:
        if when <= time:
            value = level_now
    return value


class Circuit:
    def __init__(self, deck):
        self.sources = {}
        for name in ("vchop", "vstrobe", "vhalf"):
            found = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", deck, re.M)
            self.sources[name] = pwl_points(found.group(1)) if found else [(0.0, 0)]
        for bit in range(6):
            self.sources[f"vcode{bit}"] = [(0.0, 0)]
        self.klu = ".options klu" in deck
        self.end = None
        self.failed_once = False

    def command(self, line, out):
        line = line.strip()
        alter = re.match(r"alter (\w+) pwl = \[ (.*) \]$", line)
        tran = re.match(r"tran \S+ (\S+)", line)
        echo = re.match(r"echo (.*)$", line)
        if alter:
            self.sources[alter.group(1)] = pwl_points(alter.group(2))
        elif tran:
            if self.klu and os.environ.get("STAND_IN_FAIL_KLU") and not self.failed_once:
                self.failed_once = True
                out.append("doAnalyses: TRAN:  Timestep too small; initial timepoint")
                out.append("tran simulation(s) aborted")
            self.end = seconds(tran.group(1))
        elif line.startswith("wrdata "):
            self.write(line.split()[1])
        elif echo:
            ac = re.match(r"plant_ac (\d+) ", echo.group(1) + " ")
            if ac:
                angle = math.radians(phase_deg(int(ac.group(1))))
                out.append(f"plant_ac {ac.group(1)} {math.cos(angle):.9g} {math.sin(angle):.9g}")
            else:
                out.append(echo.group(1))

    def code(self, time):
        return sum(at(self.sources[f"vcode{bit}"], time) << bit for bit in range(6))

    def write(self, name):
        rows = []
        value = target(self.code(0.0), at(self.sources["vchop"], 0.0)) + START_V
        decision = 0
        strobe_before = 0
        count = int(round(self.end / STEP))
        for k in range(count + 1):
            time = k * STEP
            aim = target(self.code(time), at(self.sources["vchop"], time))
            value = aim + (value - aim) * math.exp(-STEP / TAU)
            strobe = at(self.sources["vstrobe"], time)
            if strobe and not strobe_before:
                decision = int(value > 0)
            strobe_before = strobe
            rows.append(f"{time:.6e} {value:.9e} {VDD * decision:.3f} {VDD:.3f}\n")
        pathlib.Path(name).write_text("".join(rows))


def main(arguments):
    if arguments[0] == "-b":
        deck = pathlib.Path(arguments[1]).read_text()
        circuit = Circuit(deck)
        out = []
        for line in deck[deck.index(".control"):].splitlines():
            circuit.command(line, out)
        pathlib.Path(arguments[3]).write_text("\n".join(out) + "\n")
        return
    circuit = Circuit(pathlib.Path(arguments[1]).read_text())
    for line in sys.stdin:
        if line.strip() == "quit":
            break
        out = []
        circuit.command(line, out)
        for text in out:
            print(text, flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
