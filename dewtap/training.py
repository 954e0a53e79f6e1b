"""Training and serializer runs of rtl/dewtap_ctrl in Icarus, answered by the loop plant."""

import json
import os
import pickle
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dewtap.loops import BANK_RESET, Loop, Plant

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TOP = "dewtap_ctrl"
TEST_MODULE = "dewtap.training"
JOB_VARIABLE = "DEWTAP_JOB"

CLK250_NS = 4
RESET_CYCLES = 20
START_LIMIT_US = 2.0
WATCH_US = 40.0   # twice the cold training limit
IDLE_FLUSH_CYCLES = 8

# Both sequences open with zeros from their all-ones seed, so the first byte after this word
# that is not 0xFF is the first PRBS byte.
MARKER_WORD = 0xFFFF

# registers
CTRL = 0x0
STATUS = 0x1
FLAGS = 0x2
DLL = 0x3
DCC = 0x4
TRIM = 0x5
STAGE_LO = 0x6
STAGE_HI = 0x7
COMMIT = 0x8

CTRL_TRAIN = 1 << 0
CTRL_IDLE = 1 << 1
CTRL_PRBS = 1 << 2
CTRL_PRBS15 = 1 << 3
STATUS_READY = 1 << 0
STATUS_IDLE = 1 << 1
STATUS_TRAINING = 1 << 2
STATUS_REFUSED = 1 << 3
STATUS_BANK_SHIFT = 4
STATUS_BANK = 0xF << STATUS_BANK_SHIFT

FLAG_NAMES = ("dll_timeout", "dll_rail", "dcc_timeout", "dcc_rail", "preset_timeout", "trim_rail")

OUTPUTS = ("word_clk", "reg_rdata", "ser_data", "cmp_clk", "cmp_sel", "cmp_zero", "chop", "cmp_trim",
           "cmp_trim_half", "dll_code", "dll_half", "dcc_code", "dcc_half", "dcc_bank", "seg_pre", "seg_main",
           "seg_post", "ready", "idle", "flags")

# codes that the plant answers to
PLANT_INPUTS = ("dll_code", "dll_half", "dcc_code", "dcc_half", "dcc_bank", "chop")


class SimulationError(RuntimeError):
    """The simulation failed, or ended before the run it was asked for was complete."""


@dataclass
class TrainingResult:
    ready: bool
    flags: int
    dll_code: int
    dll_half: int
    dcc_code: int
    dcc_half: int
    trim: int
    training_us: float
    idle_return_us: float
    trace: list
    decisions: list = field(default_factory=list)
    cold: dict = field(default_factory=dict)
    final: dict = field(default_factory=dict)
    idle: dict = field(default_factory=dict)
    segments: tuple = (None, None, None)
    trim_half: int = 0
    watched_us: float = float("nan")
    dcc_bank: int = BANK_RESET
    plant: Plant = None
    reset: dict = field(default_factory=dict)
    released_us: float = float("nan")
    started_us: float = float("nan")

    @property
    def dll_applied(self):
        return self.dll_code + self.dll_half / 2

    @property
    def dcc_applied(self):
        return self.dcc_code + self.dcc_half / 2

    @property
    def trim_applied(self):
        return self.trim + self.trim_half / 2

    def flag_names(self):
        return [name for bit, name in enumerate(FLAG_NAMES) if self.flags >> bit & 1]


def control(preset, train=False, idle=False, prbs=None):
    """CTRL word: prbs is None, "prbs7" or "prbs15"."""
    if preset not in (0, 1, 2, 3):
        raise ValueError(f"preset must be 0 to 3, got {preset!r}")
    if prbs not in (None, "prbs7", "prbs15"):
        raise ValueError(f"prbs must be None, 'prbs7' or 'prbs15', got {prbs!r}")
    word = preset << 4
    word |= CTRL_TRAIN if train else 0
    word |= CTRL_IDLE if idle else 0
    word |= CTRL_PRBS if prbs else 0
    word |= CTRL_PRBS15 if prbs == "prbs15" else 0
    return word


def signed5(value):
    return value - 32 if value & 0x10 else value


def now_ns():
    return float(get_sim_time("ns"))


def level(signal):
    """Integer value of a signal, or None while any bit is x or z."""
    text = str(signal.value)
    if not text or set(text) - {"0", "1"}:
        return None
    return int(text, 2)


def unknown_bits(signal):
    return sum(1 for bit in str(signal.value) if bit not in "01")


class Harness:
    """Clock, reset, register port and comparator around dewtap_ctrl in a cocotb test."""

    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant
        self.trace = []
        self.decisions = []
        self.released_ns = float("nan")

    # clock and reset

    async def start(self):
        self.start_clock()
        await self.reset()
        self.start_plant()

    def start_clock(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.tx_data.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.cmp_q.value = 0
        Clock(dut.clk250, CLK250_NS, unit="ns").start()

    def start_plant(self):
        if self.plant is None:
            return
        for name in PLANT_INPUTS:
            cocotb.start_soon(self.watch(getattr(self.dut, name)))
        cocotb.start_soon(self.answer())
        self.apply()

    async def reset(self, cycles=RESET_CYCLES):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk250)
        self.dut.rst_n.value = 1
        self.released_ns = now_ns()
        await Timer(1, unit="ns")
        self.apply()

    # plant

    def applied(self):
        """(dll, dcc, chop, dcc_bank) as the plant takes them, or None while any is x or z."""
        dut = self.dut
        values = [level(getattr(dut, name)) for name in PLANT_INPUTS]
        if None in values:
            return None
        dll_code, dll_half, dcc_code, dcc_half, dcc_bank, chop = values
        return dll_code + dll_half / 2, dcc_code + dcc_half / 2, chop, dcc_bank

    def apply(self):
        if self.plant is None:
            return
        codes = self.applied()
        if codes is not None:
            dll, dcc, chop, dcc_bank = codes
            self.plant.apply(now_ns(), dll, dcc, chop, dcc_bank=dcc_bank)

    async def watch(self, signal):
        while True:
            await signal.value_change
            self.apply()

    async def answer(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            time_ns = now_ns()
            cmp_sel, cmp_zero = level(dut.cmp_sel), level(dut.cmp_zero)
            trim, trim_half = level(dut.cmp_trim), level(dut.cmp_trim_half)
            codes = self.applied()
            if None in (cmp_sel, cmp_zero, trim, trim_half) or codes is None:
                raise SimulationError(f"comparator strobed at {time_ns} ns with an unknown select, trim or code")
            trim = signed5(trim)
            decision = self.plant.decide(time_ns, cmp_sel, cmp_zero, trim, trim_half)

            dll_code, dcc_code, chop, _ = codes
            if cmp_zero:
                self.trace.append((time_ns / 1e3, "trim", chop, trim))
            elif cmp_sel:
                self.trace.append((time_ns / 1e3, "dcc", chop, dcc_code))
            else:
                self.trace.append((time_ns / 1e3, "dll", chop, dll_code))
            self.decisions.append(decision)

            await Timer(self.plant.comparator.delay_ns, unit="ns", round_mode="round")
            dut.cmp_q.value = decision

    # register port

    async def write(self, address, data):
        """One write on word_clk; returns the time of the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.word_clk)
        taken_ns = now_ns()
        await FallingEdge(dut.word_clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        return taken_ns

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        value = level(dut.reg_rdata)
        dut.reg_addr.value = STATUS
        if value is None:
            raise SimulationError(f"register {address:#x} reads x or z at {now_ns()} ns")
        return value

    async def status(self):
        """STATUS as read mid-cycle, with reg_addr parked on it."""
        await FallingEdge(self.dut.word_clk)
        value = level(self.dut.reg_rdata)
        if value is None:
            raise SimulationError(f"STATUS reads x or z at {now_ns()} ns")
        return value

    async def until_done(self, start_ns, limit_us):
        """Wait until ready rises, or training ends without it; returns the time of that.

        ready counts only once it has been seen low since start_ns, so a return from idle is
        not taken as done before it starts.
        """
        ready_low_seen = False
        training_seen = False
        while now_ns() - start_ns < limit_us * 1e3:
            status = await self.status()
            ready = level(self.dut.ready)
            if ready is None:
                raise SimulationError(f"ready is x or z at {now_ns()} ns")
            if not ready:
                ready_low_seen = True
            if ready and ready_low_seen:
                return now_ns()
            if status & STATUS_TRAINING:
                training_seen = True
            elif training_seen:
                return now_ns()
            elif not ready and now_ns() - start_ns > START_LIMIT_US * 1e3:
                raise SimulationError(f"training did not start within {START_LIMIT_US} us of {start_ns} ns")
        raise SimulationError(f"training not finished {limit_us} us after {start_ns} ns")

    async def wait_us(self, duration_us):
        await Timer(round(duration_us * 1e3), unit="ns")

    def codes(self):
        dut = self.dut
        values = {name: level(getattr(dut, name))
                  for name in ("ready", "idle", "flags", "dll_code", "dll_half", "dcc_code", "dcc_half",
                               "dcc_bank", "cmp_trim", "cmp_trim_half", "seg_pre", "seg_main", "seg_post")}
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"x or z on {', '.join(missing)} at {now_ns()} ns")
        values["trim"] = signed5(values.pop("cmp_trim"))
        values["trim_half"] = values.pop("cmp_trim_half")
        return values

    async def register_mismatches(self):
        """Names of the read-only registers that disagree with the ports."""
        codes = self.codes()
        expected = {
            STATUS: (STATUS_READY | STATUS_IDLE | STATUS_BANK,
                     codes["ready"] * STATUS_READY | codes["idle"] * STATUS_IDLE
                     | codes["dcc_bank"] << STATUS_BANK_SHIFT),
            FLAGS: (0x3F, codes["flags"]),
            DLL: (0x7F, codes["dll_code"] | codes["dll_half"] << 6),
            DCC: (0x3F, codes["dcc_code"] | codes["dcc_half"] << 5),
            TRIM: (0x3F, codes["trim"] & 0x1F | codes["trim_half"] << 5),
        }
        names = {STATUS: "STATUS", FLAGS: "FLAGS", DLL: "DLL", DCC: "DCC", TRIM: "TRIM"}
        mismatched = []
        for address, (mask, value) in expected.items():
            if (await self.read(address)) & mask != value:
                mismatched.append(names[address])
        return mismatched


# cocotb side

def load_job():
    path = os.environ.get(JOB_VARIABLE)
    if not path:
        raise SimulationError(f"{JOB_VARIABLE} is not set")
    with open(path, "rb") as handle:
        return pickle.load(handle)


def save_result(job, result):
    with open(job["result_path"], "w") as handle:
        json.dump(result, handle)


@cocotb.test()
async def training_run(dut):
    job = load_job()
    plant = job["plant"]
    bench = Harness(dut, plant)
    await bench.start()
    reset = bench.codes()
    await bench.wait_us(0.1)

    prbs = job["prbs"]
    start_ns = await bench.write(CTRL, control(job["preset"], train=True, prbs=prbs))
    end_ns = await bench.until_done(start_ns, job["limit_us"])
    cold = bench.codes()
    cold["register_mismatches"] = await bench.register_mismatches()
    training_us = (end_ns - start_ns) / 1e3 if cold["ready"] else float("nan")
    if not cold["ready"]:
        # ready is watched on to the end of the span, so a training without it is known to
        # take longer than that span
        while now_ns() - start_ns < job["watch_us"] * 1e3 and not level(dut.ready):
            await RisingEdge(dut.word_clk)
        if level(dut.ready):
            training_us = (now_ns() - start_ns) / 1e3
            cold = bench.codes()
            cold["register_mismatches"] = await bench.register_mismatches()
    watched_us = (now_ns() - start_ns) / 1e3
    final, idle, idle_return_us = cold, {}, float("nan")

    if cold["ready"] and job["idle_return"]:
        preset = job["preset"]
        await bench.write(CTRL, control(preset, idle=True, prbs=prbs))
        if job["drift"] is not None:
            plant.drift(now_ns(), *job["drift"])
        if job["idle_preset"] is not None:
            preset = job["idle_preset"]
            await bench.write(CTRL, control(preset, idle=True, prbs=prbs))

        # bytes already in the 16:8 stage may still leave after the write
        idle_bytes = 0
        for cycle in range(round(job["idle_us"] * 1e3 / CLK250_NS)):
            await RisingEdge(dut.clk250)
            if cycle >= IDLE_FLUSH_CYCLES and level(dut.ser_data) != 0:
                idle_bytes += 1
        idle = bench.codes()
        idle["nonzero_bytes"] = idle_bytes

        leave_ns = await bench.write(CTRL, control(preset, prbs=prbs))
        end_ns = await bench.until_done(leave_ns, job["limit_us"])
        final = bench.codes()
        final["register_mismatches"] = await bench.register_mismatches()
        if final["ready"]:
            idle_return_us = (end_ns - leave_ns) / 1e3

    save_result(job, {"cold": cold, "final": final, "idle": idle, "training_us": training_us,
                "watched_us": watched_us, "idle_return_us": idle_return_us, "trace": bench.trace,
                "decisions": bench.decisions, "reset": reset,
                "released_us": bench.released_ns / 1e3, "started_us": start_ns / 1e3})


@cocotb.test()
async def serializer_run(dut):
    job = load_job()
    bench = Harness(dut)
    bench.start_clock()
    dut.tx_data.value = MARKER_WORD
    await bench.reset()
    await bench.wait_us(0.1)
    await bench.write(CTRL, control(2, prbs=job["prbs"]))

    captured = []
    for _ in range(job["count"] + job["lead_limit"]):
        await RisingEdge(dut.clk250)
        byte = level(dut.ser_data)
        if byte is None:
            raise SimulationError(f"ser_data is x or z at {now_ns()} ns")
        if captured or byte != MARKER_WORD & 0xFF:
            captured.append(byte)
        if len(captured) == job["count"]:
            break
    if len(captured) < job["count"]:
        raise SimulationError(f"only {len(captured)} of {job['count']} PRBS bytes after the CTRL write")
    save_result(job, {"bytes": captured})


# caller side

def rtl_sources():
    sources = sorted(RTL_DIR.glob("*.sv")) + sorted(RTL_DIR.glob("*.v"))
    if not sources:
        raise SimulationError(f"no SystemVerilog sources in {RTL_DIR}")
    return sources


def _tail(path, lines=30):
    try:
        return "".join(Path(path).read_text(errors="replace").splitlines(keepends=True)[-lines:])
    except OSError:
        return "(no log)"


def simulate(work_dir, test_name, job, test_module=TEST_MODULE, extra_sources=(), top=TOP):
    """Build the RTL in work_dir, run one cocotb test on it, and return what the test saved."""
    from cocotb_tools.runner import get_results, get_runner

    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    build_dir = work_dir / "sim_build"
    result_path = work_dir / f"{test_name}.json"
    job_path = work_dir / f"{test_name}.job"
    results_xml = work_dir / f"{test_name}.xml"
    for stale in (result_path, results_xml):
        stale.unlink(missing_ok=True)
    with open(job_path, "wb") as handle:
        pickle.dump(dict(job, result_path=str(result_path)), handle)

    # The runner hands sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    sources = [*rtl_sources(), *extra_sources]
    runner = get_runner("icarus")
    build_log = work_dir / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir,
                     timescale=("1ns", "1ps"), log_file=build_log, always=True)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"Icarus build of {top} failed ({error}):\n{_tail(build_log)}") from None

    test_log = work_dir / f"{test_name}.log"
    try:
        runner.test(test_module=test_module, hdl_toplevel=top, testcase=test_name, build_dir=build_dir,
                    test_dir=work_dir, results_xml=str(results_xml), log_file=test_log,
                    extra_env={JOB_VARIABLE: str(job_path)})
    except (Exception, SystemExit) as error:
        raise SimulationError(f"simulation {test_name} failed ({error}):\n{_tail(test_log)}") from None

    if not results_xml.exists():
        raise SimulationError(f"simulation {test_name} wrote no results:\n{_tail(test_log)}")
    tests, failures = get_results(results_xml)
    if tests != 1 or failures:
        raise SimulationError(f"simulation {test_name}: {tests} tests, {failures} failed:\n{_tail(test_log)}")
    if not result_path.exists():
        raise SimulationError(f"simulation {test_name} saved no result:\n{_tail(test_log)}")
    with open(result_path) as handle:
        return json.load(handle)


def train(plant, work_dir, preset=2, idle_return=True, idle_us=2.0, drift=None, idle_preset=None,
          prbs=None, limit_us=100.0, watch_us=None):
    """Cold training of the RTL on the plant, then optionally idle and return.

    drift is a pair (dll, dcc) of Loops, either None, swapped into the plant when idle starts.
    idle_preset is written to CTRL while idle. prbs ("prbs7", "prbs15") keeps the generator on
    throughout, so result.idle["nonzero_bytes"] tells whether idle stopped data. The codes
    returned are those after the return from idle when there is one, and result.cold holds
    those at the end of cold training.
    """
    if not isinstance(plant, Plant):
        raise TypeError(f"plant must be a Plant, got {type(plant).__name__}")
    if drift is not None:
        if len(drift) != 2 or not all(loop is None or isinstance(loop, Loop) for loop in drift):
            raise TypeError("drift must be a pair (dll, dcc) of Loops or None")
    control(preset, prbs=prbs)
    if idle_preset is not None:
        control(idle_preset)
    if watch_us is None:
        watch_us = min(WATCH_US, limit_us)
    if not idle_us > 0 or not limit_us > 0 or not 0 < watch_us <= limit_us:
        raise ValueError("idle_us and limit_us must be positive, and watch_us within limit_us")

    job = {"plant": plant, "preset": preset, "idle_return": bool(idle_return), "idle_us": float(idle_us),
           "drift": drift, "idle_preset": idle_preset, "prbs": prbs, "limit_us": float(limit_us),
           "watch_us": float(watch_us)}
    saved = simulate(work_dir, "training_run", job)

    final = saved["final"]
    return TrainingResult(
        ready=bool(final["ready"]), flags=final["flags"],
        dll_code=final["dll_code"], dll_half=final["dll_half"],
        dcc_code=final["dcc_code"], dcc_half=final["dcc_half"], dcc_bank=final["dcc_bank"], trim=final["trim"],
        trim_half=final["trim_half"],
        training_us=saved["training_us"], watched_us=saved["watched_us"],
        idle_return_us=saved["idle_return_us"],
        trace=[tuple(row) for row in saved["trace"]], decisions=saved["decisions"],
        cold=saved["cold"], final=final, idle=saved["idle"],
        segments=(final["seg_pre"], final["seg_main"], final["seg_post"]), plant=plant,
        reset=saved["reset"], released_us=saved["released_us"], started_us=saved["started_us"])


def serializer_bytes(work_dir, count, prbs="prbs7"):
    """count ser_data bytes on clk250 from the first PRBS byte after PRBS is switched on."""
    if prbs not in ("prbs7", "prbs15"):
        raise ValueError(f"prbs must be 'prbs7' or 'prbs15', got {prbs!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    saved = simulate(work_dir, "serializer_run", {"prbs": prbs, "count": int(count), "lead_limit": 256})
    return bytes(saved["bytes"])
