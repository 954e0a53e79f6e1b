"""Register and reset sequences of the logic bench, run inside the simulator."""

import cocotb
from cocotb.triggers import FallingEdge, Timer

from dewtap.training import (COMMIT, CTRL, DLL, FLAGS, OUTPUTS, STAGE_HI, STAGE_LO, STATUS, STATUS_READY,
                             STATUS_REFUSED, STATUS_TRAINING, Harness, control, level, load_job, now_ns,
                             save_result, unknown_bits)

# after reset, pre/main/post units
PRESETS = ((0, 32, 0), (0, 26, 6), (3, 21, 8), (0, 22, 10))

# outputs in reset that are not zero, with reg_addr parked on STATUS, whose bank field reads 4
RESET_VALUES = {"dll_code": 32, "dcc_code": 16, "dcc_bank": 4, "seg_pre": 3, "seg_main": 21, "seg_post": 8,
                "reg_rdata": 0x40}


def stage_low(pre, post):
    return post << 3 | pre


async def read_presets(bench):
    values = []
    for preset in range(4):
        low = await bench.read(0x8 + 2 * preset)
        main = await bench.read(0x9 + 2 * preset)
        values.append((low & 0x7, main & 0x3F, low >> 3 & 0xF))
    return values


@cocotb.test()
async def register_run(dut):
    job = load_job()
    bench = Harness(dut, job["plant"])
    await bench.start()
    await bench.wait_us(0.1)
    checks = {}

    # presets after reset
    checks["presets_after_reset"] = await read_presets(bench) == list(PRESETS)
    checks["no_refusal_after_reset"] = not (await bench.read(STATUS)) & STATUS_REFUSED

    # commit of 31 units
    await bench.write(STAGE_LO, stage_low(3, 8))
    await bench.write(STAGE_HI, 20)
    await bench.write(COMMIT, 1)
    checks["short_commit_refused"] = bool((await bench.read(STATUS)) & STATUS_REFUSED)
    checks["short_commit_kept_preset"] = (await read_presets(bench))[1] == PRESETS[1]

    # training still loads the old preset 1
    start_ns = await bench.write(CTRL, control(1, train=True))
    await bench.until_done(start_ns, job["limit_us"])
    codes = bench.codes()
    checks["trained_after_refusal"] = bool(codes["ready"])
    checks["driver_kept_preset"] = (codes["seg_pre"], codes["seg_main"], codes["seg_post"]) == PRESETS[1]

    # accepted write clears the refusal
    await bench.write(STAGE_HI, 21)
    checks["accepted_write_clears"] = not (await bench.read(STATUS)) & STATUS_REFUSED

    # read-only and empty addresses
    for address in (STATUS, FLAGS, DLL, 0x9):
        await bench.write(STAGE_HI, 21)
        await bench.write(address, 0xFF)
        checks[f"write_{address:#x}_refused"] = bool((await bench.read(STATUS)) & STATUS_REFUSED)
    checks["refused_writes_kept_ready"] = bool((await bench.read(STATUS)) & STATUS_READY)

    # commit of 32 units
    await bench.write(STAGE_LO, stage_low(2, 10))
    await bench.write(STAGE_HI, 20)
    await bench.write(COMMIT, 1)
    checks["full_commit_accepted"] = not (await bench.read(STATUS)) & STATUS_REFUSED
    presets = await read_presets(bench)
    checks["full_commit_stored"] = presets[1] == (2, 20, 10) and presets[2] == PRESETS[2]

    save_result(job, {"checks": checks})


def unknown_outputs(dut):
    return {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS if unknown_bits(getattr(dut, name))}


async def unknown_registers(bench):
    dut = bench.dut
    unknown = {}
    for address in range(16):
        await FallingEdge(dut.word_clk)
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        if unknown_bits(dut.reg_rdata):
            unknown[f"reg_rdata at {address:#x}"] = unknown_bits(dut.reg_rdata)
    dut.reg_addr.value = STATUS
    return unknown


def wrong_reset_values(dut):
    return sorted(name for name in OUTPUTS if level(getattr(dut, name)) != RESET_VALUES.get(name, 0))


def snapshot(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS if name != "word_clk"}


@cocotb.test()
async def reset_run(dut):
    job = load_job()
    bench = Harness(dut, job["plant"])
    bench.start_clock()
    unknown = {}

    # first reset, held and released
    for _ in range(8):
        await FallingEdge(dut.clk250)
    unknown["in_first_reset"] = unknown_outputs(dut)
    wrong = {"first reset": wrong_reset_values(dut)}
    first = snapshot(dut)
    await bench.reset(cycles=4)
    await FallingEdge(dut.word_clk)
    unknown["after_first_reset"] = unknown_outputs(dut)
    unknown["registers_after_reset"] = await unknown_registers(bench)
    bench.start_plant()

    # reset in the middle of training
    start_ns = await bench.write(CTRL, control(job["preset"], train=True))
    await bench.wait_us(job["reset_at_us"])
    training = bool((await bench.status()) & STATUS_TRAINING)
    await Timer(1300, unit="ps")
    dut.rst_n.value = 0
    reset_ns = now_ns()
    for _ in range(8):
        await FallingEdge(dut.clk250)
    unknown["in_second_reset"] = unknown_outputs(dut)
    wrong["second reset"] = wrong_reset_values(dut)
    second = snapshot(dut)
    await bench.reset(cycles=4)
    await FallingEdge(dut.word_clk)
    unknown["after_second_reset"] = unknown_outputs(dut)
    status = await bench.status()

    # train again from the start
    again_ns = await bench.write(CTRL, control(job["preset"], train=True))
    await bench.until_done(again_ns, job["limit_us"])
    codes = bench.codes()

    save_result(job, {
        "unknown": unknown,
        "wrong_reset_values": wrong,
        "training_when_reset": training,
        "reset_after_us": (reset_ns - start_ns) / 1e3,
        "same_as_first_reset": first == second,
        "differences": {name: (first[name], second[name]) for name in first if first[name] != second[name]},
        "status_after_reset": status,
        "codes_after_retraining": codes,
        "retraining_us": (now_ns() - again_ns) / 1e3,
    })


@cocotb.test()
async def idle_request_run(dut):
    job = load_job()
    bench = Harness(dut, job["plant"])
    await bench.start()
    await bench.wait_us(0.1)

    # idle asked for in the middle of training
    start_ns = await bench.write(CTRL, control(job["preset"], train=True))
    await bench.wait_us(job["request_at_us"])
    training_when_asked = bool((await bench.status()) & STATUS_TRAINING)
    await bench.write(CTRL, control(job["preset"], idle=True))
    end_ns = await bench.until_done(start_ns, job["limit_us"])
    await bench.wait_us(0.1)
    entered = bench.codes()
    status = await bench.read(STATUS)
    await bench.wait_us(job["idle_us"])
    kept = bench.codes()

    # leave idle
    leave_ns = await bench.write(CTRL, control(job["preset"]))
    await bench.until_done(leave_ns, job["limit_us"])
    final = bench.codes()
    final["register_mismatches"] = await bench.register_mismatches()

    save_result(job, {
        "training_when_asked": training_when_asked,
        "training_us": (end_ns - start_ns) / 1e3,
        "entered": entered,
        "status": status,
        "kept": kept,
        "final": final,
    })
