"""Delay core instances for the bench decks, with the half that a deck does not drive held idle."""

CELL = "delay_core"
PORTS = ("inp", "inn", "t0p", "t0n", "t2p", "t2n", "t4p", "t4n", "rinp", "rinn", "routp", "routn",
         "vtune", "ibias", "vdd", "vss")
LINE_PORTS = ("inp", "inn", "t0p", "t0n", "t2p", "t2n", "t4p", "t4n")
REPLICA_PORTS = ("rinp", "rinn", "routp", "routn")

# Common mode and source impedance of each half's driver in the lane: the CML mux's output
# level behind its 270 ohm loads, and the reference buffer's level behind its 5 kohm re-bias.
LINE_DRIVE = ("{vdd-0.2}", 270)
REPLICA_DRIVE = ("{vdd-0.2}", 5000)

# An idle half's outputs carry the input devices of their next stage as gate loads: a
# pre-driver's input pair on each tap and the multiplier's port gain stage on the replica output.
PREDRIVER_INPUT = "sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58"
MULTIPLIER_INPUT = "sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58"


class CoreError(ValueError):
    """A core instance was asked for with ports missing or unknown."""


def instance(name, nets, ground="0"):
    """Instance line of the core by port name. vss goes to ground unless nets gives it."""
    nets = dict(nets)
    nets.setdefault("vss", ground)
    unknown = sorted(set(nets) - set(PORTS))
    missing = [port for port in PORTS if port not in nets]
    if unknown or missing:
        raise CoreError(f"{CELL}: unknown ports {unknown}, missing ports {missing}")
    return f"{name} {' '.join(nets[port] for port in PORTS)} {CELL}"


def held_half(prefix, title, drive, inputs, outputs, load, ground="0"):
    """Nets and bench lines of an idle half: its inputs held at its driver's level through the
    driver's impedance, its outputs loaded by the next stage's input devices."""
    level, ohms = drive
    nets = {port: f"{prefix}_{port}" for port in inputs + outputs}
    lines = [f"* idle {title} behind {ohms} ohm", f"v{prefix}_cm {prefix}_cm {ground} {level}"]
    lines += [f"r{prefix}_{port} {prefix}_cm {nets[port]} {ohms}" for port in inputs]
    lines += [f"x{prefix}_{port}_load {ground} {nets[port]} {ground} {ground} {load}" for port in outputs]
    return nets, lines


def idle_line(prefix, ground="0"):
    """An idle line: inputs at the CML mux's level, taps loaded like the pre-driver inputs."""
    return held_half(prefix, "line, inputs at the CML mux's level", LINE_DRIVE, LINE_PORTS[:2],
                     LINE_PORTS[2:], PREDRIVER_INPUT, ground)


def idle_replica(prefix, ground="0"):
    """An idle replica: inputs at the reference buffer's level, its output loaded like the
    multiplier port."""
    return held_half(prefix, "replica, inputs at the reference buffer's level", REPLICA_DRIVE,
                     REPLICA_PORTS[:2], REPLICA_PORTS[2:], MULTIPLIER_INPUT, ground)


def with_idle_replica(name, line_nets, prefix="idle", ground="0"):
    """Core instance with the line on line_nets (and vtune, ibias, vdd) and an idle
    replica, as bench lines."""
    replica, lines = idle_replica(prefix, ground)
    return lines + [instance(name, {**line_nets, **replica}, ground)]


def with_idle_line(name, replica_nets, prefix="idle", ground="0"):
    """Core instance with the replica on replica_nets (and vtune, ibias, vdd) and an
    idle line, as bench lines."""
    line, lines = idle_line(prefix, ground)
    return lines + [instance(name, {**replica_nets, **line}, ground)]
