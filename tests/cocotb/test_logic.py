"""poise_logic in the closed loop at tt: failed calibration, changes, modes, lock loss, reference
faults and the register port's refusals."""
import cocotb
import numpy as np

import logic_bench as lb
import plant as pl
from checks import cal_table, check_held, check_trim, holds

START_WORD = 8.2
CHANGE_US = 300                   # a change or relock ends within this (BUSY low again)
WINDOW_S = 256 * pl.TREF          # lockdet's window


async def locked(dut, n=START_WORD, ctrl=lb.C_EN | lb.C_START, case=None):
    bench = lb.LogicBench(dut, case or lb.case_name())
    await bench.start()
    assert await bench.write(lb.WORD, lb.word_of(n)) == 0
    assert await bench.write(lb.CTRL, ctrl) == 0
    s, _ = await bench.wait_for(lambda s: lb.state_of(s) in (lb.STATE["HOLD"], lb.STATE["ERROR"])
                                and not s & lb.S_BUSY, 1500)
    await check_held(bench, n, s)
    return bench


RW = (lb.CTRL, lb.WORD, lb.RAMP, lb.OVERRIDE, lb.DIVTOP)


async def snapshot(bench):
    return {a: await bench.read(a) for a in RW}


SHARED = {}


async def on_loop(dut, n=START_WORD):
    """The module's locked loop at word n. A later test takes over the loop that the last one
    left if it holds a channel again within 400 us (moved to n by a change), else it starts
    a new one from reset."""
    bench = SHARED.get("bench")
    if bench is not None:
        bench.resume()
        p = bench.plant
        p.pump_held, p.f_scale, p.vhi_force, bench.trace_word = False, 1.0, None, None
        if p.ref_pins:
            await bench.give_ref()
        s, ok = await bench.wait_for(lambda s: lb.state_of(s) == lb.STATE["HOLD"]
                                     and not s & lb.S_BUSY, 400)
        if ok and s & lb.S_INT:
            assert await bench.write(lb.CTRL, lb.C_EN) == 0
            s, ok = await bench.wait_for(lambda s: not s & lb.S_BUSY, CHANGE_US)
        if ok:
            if (await bench.read(lb.WORD)) & 0xFFFFFF != lb.word_of(n):
                await change(bench, n)
            await check_held(bench, n)
            return bench
        bench.stop()
    bench = await locked(dut, n)
    SHARED["bench"] = bench
    return bench


async def clear_flags(bench):
    """CTRL.CLR, so that a sticky REF_FAULT left by an earlier test is not taken for a new one."""
    assert await bench.write(lb.CTRL, lb.C_EN | lb.C_CLR) == 0
    s = await bench.status()
    assert not s & (lb.S_REF_FAULT | lb.S_WR_ERR), f"CLR left STATUS 0x{s:08x}"


async def change(bench, n, timeout_us=CHANGE_US):
    """Writes WORD (accepted), waits until BUSY falls; returns the STATUS words polled, the last
    one with BUSY low."""
    assert await bench.write(lb.WORD, lb.word_of(n)) == 0, f"WORD {n} refused"
    seen = []
    t0 = bench.now()

    def done(s):
        seen.append((bench.now() - t0, s))
        return not s & lb.S_BUSY

    s, ok = await bench.wait_for(done, timeout_us, poll_us=1.0)
    assert ok, f"BUSY still high {timeout_us} us after WORD {n} (STATUS 0x{s:08x}; {history(seen)})"
    return [s for _, s in seen]


def history(seen):
    """The states passed through, with the time each was first seen (us)."""
    out, last = [], None
    for t, s in seen:
        if lb.state_of(s) != last:
            last = lb.state_of(s)
            out.append(f"{lb.STATE_NAME.get(last, last)} {t * 1e6:.0f}")
    return ", ".join(out)


def oe_fell(bench, t_from):
    return [t for t, v in bench.oe_changes if t >= t_from and v == 0]


# ---------------------------------------------------------------- calibration that cannot succeed

@cocotb.test()
async def cal_word_outside_every_band(dut):
    """An oscillator whose top band ends at 878 MHz and a word of 9.5: calibration ends in ERROR
    with CAL_ERR, OE low and FORCE at VM, within the start-up's time, and a new start is taken."""
    bench = lb.LogicBench(dut, "plant_slow_ring.toml")
    await bench.start()
    s = await bench.start_up(9.5, timeout_us=1500)
    assert lb.state_of(s) == lb.STATE["ERROR"], f"state {lb.STATE_NAME.get(lb.state_of(s))}"
    assert s & lb.S_CAL_ERR and not s & lb.S_OE and not s & lb.S_LOCK
    assert lb.value(dut.OE) == 0 and not any(v for _, v in bench.oe_changes)
    assert lb.value(dut.FORCE) == 1 and lb.value(dut.FSEL) in (1, 3)
    assert await bench.write(lb.WORD, lb.word_of(8.0)) == 0, "WORD refused in ERROR"
    assert await bench.write(lb.CTRL, lb.C_EN | lb.C_START) == 0, "START refused in ERROR"
    s = await bench.status()
    assert s & lb.S_BUSY and lb.state_of(s) != lb.STATE["ERROR"], "no new start from ERROR"
    bench.stop()


@cocotb.test()
async def cal_refuses_bands_near_the_divider_top(dut):
    """T5, Q4: with DIVTOP written to 1500 MHz before the start, calibration refuses band 7 at tt
    (1.15 x 1.12 x f(VH) = 1594 MHz) and stops there; BANDS reads 7, band 7's VH count is kept,
    and 8.2 is held in a band below it."""
    from test_logic_start import check_table
    bench = lb.LogicBench(dut, "plant_tt.toml")
    await bench.start()
    assert await bench.read(lb.DIVTOP) == 2430, "DIVTOP's reset is not 2430 MHz"
    assert await bench.write(lb.DIVTOP, 1500) == 0, "DIVTOP refused"
    s = await bench.start_up(8.2)
    await check_held(bench, 8.2, s)
    nb = ((await bench.read(lb.CALINFO)) >> 8) & 0x1F
    assert nb == 7, f"{nb} bands calibrated with the divider's top at 1500 MHz, not 7"
    await check_table(bench, top_mhz=1500)
    assert await bench.read(lb.DIVTOP) == 1500
    bench.stop()


@cocotb.test()
async def cal_divider_dead(dut):
    """CLK_DIV never toggles: DIV_DEAD and ERROR, OE low, no hang."""
    bench = lb.LogicBench(dut, lb.case_name())
    bench.plant.div_dead = True
    await bench.start()
    s = await bench.start_up(8.2, timeout_us=200)
    assert lb.state_of(s) == lb.STATE["ERROR"], f"state {lb.STATE_NAME.get(lb.state_of(s))}"
    assert s & lb.S_DIV_DEAD and not s & lb.S_OE
    assert lb.value(dut.OE) == 0 and not any(v for _, v in bench.oe_changes)


@cocotb.test()
async def out_of_range_and_read_only(dut):
    """Words outside 7.0..10.0, RATE 0, read-only and unmapped addresses are refused with
    PSLVERR and WR_ERR, changing nothing; 7.0 and 10.0 are taken."""
    bench = lb.LogicBench(dut, lb.case_name())
    await bench.start()
    base = await snapshot(bench)
    for addr, data in ((lb.WORD, 0x6FFFFF), (lb.WORD, 0xA00001), (lb.WORD, lb.word_of(6.5)),
                       (lb.WORD, 0xF00000), (lb.RAMP, 0), (lb.STATUS, 0), (lb.ID, 1),
                       (lb.TUNE, 0xF), (0x40, 1), (lb.CAL_LM, 5)):
        assert await bench.write(addr, data) == 1, f"write of 0x{data:x} to 0x{addr:02x} taken"
        assert await snapshot(bench) == base, \
            f"refused write of 0x{data:x} to 0x{addr:02x} changed a register"
    assert (await bench.status()) & lb.S_WR_ERR
    for n in (7.0, 10.0):
        assert await bench.write(lb.WORD, lb.word_of(n)) == 0, f"WORD {n} refused"
        assert (await bench.read(lb.WORD)) & 0xFFFFFF == lb.word_of(n)
    assert (await bench.read(lb.ID)) == 0x504F0001


# ---------------------------------------------------------------- changes

@cocotb.test()
async def in_band_change_up_and_down(dut):
    """R7 and case 5: 8.2 -> 9.02 -> 8.2 (10 % up and down) inside the band: OE stays high, the
    band holds, the 100 ns frequency never leaves the two words by more than 1 %, ICP moves one
    code at a time along the ramp (3 % legs) and ends at the trim formula's code for the new word,
    and when BUSY falls the last 1 us already sits within 100 ppm of the new word."""
    bench = await on_loop(dut)
    band = lb.value(dut.BAND)
    for a, b in ((8.2, 9.02), (9.02, 8.2)):
        t0 = bench.now()
        k0 = len(bench.plant.log.icp)
        icp0 = lb.value(dut.ICP)
        await change(bench, b)
        t_done = bench.now()
        f_last = bench.freq(t_done - 1e-6, t_done)
        assert abs(f_last / (b * 100e6) - 1) <= 100e-6, \
            f"BUSY fell with the last 1 us at {f_last / 1e6:.4f} MHz, not within 100 ppm of {b * 100:.1f}"
        icp = bench.plant.log.icp[k0:]
        codes = [c for k, c in enumerate(icp) if k == 0 or c != icp[k - 1]]
        assert len(codes) >= 3 and all(abs(x - y) == 1 for x, y in zip(codes, codes[1:])), \
            f"ICP along the ramp {a} -> {b}: {codes} (one code at a time, re-trimmed on the way)"
        assert not oe_fell(bench, t0), f"OE fell in the change {a} -> {b}"
        assert lb.value(dut.BAND) == band, "band switched in an in-band change"
        await check_held(bench, b)
        _, icp, _ = await check_trim(bench, lb.word_of(b))
        assert icp != icp0, f"ICP {icp} not re-trimmed for {b}"
        exc = bench.oe_excursion(min(a, b) * 100e6, max(a, b) * 100e6, t_from=t0)
        assert exc <= 0.01, f"{a} -> {b}: frequency {exc * 100:.2f} % outside the words with OE high"


@cocotb.test()
async def change_across_band_relocks(dut):
    """8.2 -> 9.8 does not fit the band: OE low, a new band, VM, relock, OE high, trimmed."""
    bench = await on_loop(dut)
    band = lb.value(dut.BAND)
    t0 = bench.now()
    await change(bench, 9.8)
    assert oe_fell(bench, t0), "OE stayed high through a band change"
    assert lb.value(dut.BAND) != band
    await check_held(bench, 9.8)
    await check_trim(bench, lb.word_of(9.8))
    assert bench.oe_excursion(8.2e8, 9.8e8, t_from=t0) <= 0.01


@cocotb.test()
async def integer_mode_enter_and_leave(dut):
    """R11 and case 3: a change ending on 8.0 stays fractional (F = 1); entering integer mode
    takes OE low and relocks with P = 8 only; leaving it with OE high keeps OE high, then a
    change to 8.3 ramps as usual."""
    bench = await on_loop(dut)
    t1 = bench.now()
    await change(bench, 8.0)
    assert not oe_fell(bench, t1) and not (await bench.status()) & lb.S_INT, \
        "a change ending on 8.0 left fractional mode"
    k = len(bench.plant.loads)
    await check_held(bench, 8.0)
    assert len({p for _, p in bench.plant.loads[k:]}) > 1, "modulator idle at 8.0 after a change"

    t2 = bench.now()
    assert await bench.write(lb.CTRL, lb.C_EN | lb.C_INT) == 0, "entering integer mode refused"
    s, ok = await bench.wait_for(lambda s: not s & lb.S_BUSY and s & lb.S_INT
                                 and lb.state_of(s) == lb.STATE["HOLD"], CHANGE_US)
    assert ok, f"integer mode not entered (STATUS 0x{s:08x})"
    assert oe_fell(bench, t2), "integer mode entered with OE high"
    k = len(bench.plant.loads)
    await check_held(bench, 8.0)
    assert {p for _, p in bench.plant.loads[k:]} == {8}, "P not constant 8 in integer mode"

    t0 = bench.now()
    assert await bench.write(lb.CTRL, lb.C_EN) == 0, "leaving integer mode refused"
    s, ok = await bench.wait_for(lambda s: not s & lb.S_BUSY and not s & lb.S_INT, CHANGE_US)
    assert ok, f"integer mode not left (STATUS 0x{s:08x})"
    assert not oe_fell(bench, t0), "OE fell when leaving integer mode"
    await check_held(bench, 8.0)
    assert bench.oe_excursion(7.92e8, 8.08e8, t_from=t0) == 0.0
    await change(bench, 8.3)
    assert not oe_fell(bench, t0), "OE fell in the first ramp after integer mode"
    await check_held(bench, 8.3)


@cocotb.test()
async def integer_start_up(dut):
    """doc/integration.md, the integer start-up: WORD = 8.0 and CTRL = EN | START | INT from reset
    hold the channel with the modulator off (STATUS.INT) and P constant 8."""
    bench = lb.LogicBench(dut, lb.case_name())
    await bench.start()
    assert await bench.write(lb.WORD, lb.word_of(8.0)) == 0, "WORD refused"
    assert await bench.write(lb.CTRL, lb.C_EN | lb.C_START | lb.C_INT) == 0, "CTRL refused"
    s, ok = await bench.wait_for(lambda s: lb.state_of(s) in (lb.STATE["HOLD"], lb.STATE["ERROR"])
                                 and not s & lb.S_BUSY, 1500)
    assert ok and lb.state_of(s) == lb.STATE["HOLD"], f"no channel held (STATUS 0x{s:08x})"
    assert s & lb.S_INT, "an integer start-up held the channel with the modulator on"
    k = len(bench.plant.loads)
    await check_held(bench, 8.0)
    assert {p for _, p in bench.plant.loads[k:]} == {8}, "P not constant 8 after an integer start-up"
    bench.stop()


# ---------------------------------------------------------------- lock detector (case 2)

async def lasting_error(dut, error, windows):
    bench = await on_loop(dut)
    await clear_flags(bench)
    p = bench.plant
    t0 = bench.now()
    p.pump_held = True
    p.f_scale = 1.0 + error
    limit = (windows + 2) * WINDOW_S
    while bench.now() - t0 < limit and lb.value(dut.LOCK):
        await bench.wait_us(0.1)
    lost = [t for t, v in bench.lock_changes if t >= t0 and v == 0]
    assert lost, f"LOCK held {limit * 1e6:.1f} us with a lasting {error * 100:g} % error"
    fell = oe_fell(bench, t0)
    assert fell and fell[0] <= lost[0], "OE still high when LOCK fell"
    dut._log.info("LOCK lost %.2f us (%.2f windows) after a %g %% error", (lost[0] - t0) * 1e6,
                  (lost[0] - t0) / WINDOW_S, error * 100)
    s = await bench.status()
    assert not s & lb.S_REF_FAULT, \
        f"a {error * 100:g} % frequency error taken for a reference fault (STATUS 0x{s:08x})"


@cocotb.test()
async def lasting_error_0p3_pct_loses_lock(dut):
    """Case 2: 0.3 % (0.77 counts a window) loses LOCK within six windows (and two to spare),
    as a loss of lock, not a reference fault."""
    await lasting_error(dut, 0.003, 6)


@cocotb.test()
async def lasting_error_1_pct_loses_lock(dut):
    """Case 2: 1 % (2.6 counts a window, under 4 in every window) loses LOCK within two windows
    (and two to spare), as a loss of lock, not a reference fault."""
    await lasting_error(dut, 0.01, 2)


@cocotb.test()
async def lasting_error_minus_0p3_pct_loses_lock(dut):
    """Case 2 the other way: the oscillator 0.3 % slow, so the slipping division cycle holds two
    REF falls, as an extra REF edge would: a loss of lock, not a reference fault."""
    await lasting_error(dut, -0.003, 6)


@cocotb.test()
async def lasting_error_minus_1_pct_loses_lock(dut):
    """Case 2 the other way at 1 %."""
    await lasting_error(dut, -0.01, 2)


@cocotb.test()
async def lasting_error_below_the_slip_rate_is_a_fault(dut):
    """0.12 % slips every 830 division cycles, beyond the monitor's 512-cycle watch, so the first
    slip stands alone: OE low at once, REF_FAULT at the end of the watch (the monitor's path), and
    a relock once the oscillator is freed."""
    bench = await on_loop(dut)
    await clear_flags(bench)
    p = bench.plant
    t0 = bench.now()
    p.pump_held = True
    p.f_scale = 1.0012
    while not oe_fell(bench, t0) and bench.now() - t0 < 12e-6:
        await bench.wait_us(0.1)
    fell = oe_fell(bench, t0)
    assert fell, "OE still high 12 us after a lasting 0.12 % error (no slip seen)"
    s, ok = await bench.wait_for(lambda s: s & lb.S_REF_FAULT or not s & lb.S_LOCK, 12, poll_us=0.2)
    p.pump_held, p.f_scale = False, 1.0
    assert ok and s & lb.S_REF_FAULT, f"no REF_FAULT after a lone slip (STATUS 0x{s:08x})"
    t_fault = bench.now()
    assert t_fault - fell[0] >= 5.0e-6, \
        f"REF_FAULT {(t_fault - fell[0]) * 1e6:.2f} us after the slip, before the watch ended"
    dut._log.info("0.12 %%: OE low %.2f us after the error began, REF_FAULT seen %.2f us later",
                  (fell[0] - t0) * 1e6, (t_fault - fell[0]) * 1e6)
    s, ok = await bench.wait_for(lambda s: lb.state_of(s) == lb.STATE["HOLD"] and s & lb.S_LOCK
                                 and s & lb.S_OE and not s & lb.S_BUSY, CHANGE_US)
    assert ok, f"no relock after the lone slip (STATUS 0x{s:08x})"
    await check_held(bench, START_WORD, s)


# ---------------------------------------------------------------- reference monitor (R9)

def division_lag(bench, t1, t2):
    """CLK_DIV rises against REF's rise, ns, taken within -2.5..7.5 ns (around the bleed's lock
    point): earliest, mean and latest within t1..t2."""
    lat = bench.corner.t_lat
    lags = [((t + lat + pl.TREF / 4) % pl.TREF - pl.TREF / 4) * 1e9
            for t, _ in bench.plant.loads if t1 <= t + lat < t2]
    return min(lags), sum(lags) / len(lags), max(lags)


def division_phase(bench, t1, t2):
    """Earliest and latest CLK_DIV rise against the nearest nominal REF rise, ns, within t1..t2."""
    lat = bench.corner.t_lat
    phases = [((t + lat + pl.TREF / 2) % pl.TREF - pl.TREF / 2) * 1e9
              for t, _ in bench.plant.loads if t1 <= t + lat < t2]
    return min(phases), max(phases)


async def reference_fault(dut, disturb):
    bench = await on_loop(dut)
    await clear_flags(bench)
    f_word = START_WORD * 100e6
    await bench.take_ref()
    t0 = bench.now()
    t_fault = await disturb(bench) or t0
    fell = oe_fell(bench, t0)
    assert fell and t_fault <= fell[0] < t_fault + 100e-9, \
        f"OE not cleared within 100 ns of the fault at {t_fault} ({fell[:1]})"
    s, ok = await bench.wait_for(lambda s: s & lb.S_REF_FAULT, 20)
    assert ok, f"no REF_FAULT in STATUS (0x{s:08x})"
    s, ok = await bench.wait_for(lambda s: lb.state_of(s) == lb.STATE["HOLD"] and s & lb.S_LOCK
                                 and s & lb.S_OE and not s & lb.S_BUSY, CHANGE_US)
    assert ok, f"no relock after the reference returned (STATUS 0x{s:08x})"
    await check_held(bench, START_WORD, s)
    high = bench.oe_excursion(0.99 * f_word, f_word * (1 + 500e-6), t_from=t0, cycles=100)
    assert high <= 0, f"1 us mean {high * 1e6:.0f} ppm beyond the word with OE high after the fault"


@cocotb.test()
async def ref_stopped(dut):
    """R9: REF stops for 2 us: OE low at once, FORCE at VM, REF_FAULT, relock when REF returns."""
    async def disturb(bench):
        t = bench.now()
        bench.plant.stop_ref(t + 5e-9, t + 2e-6)
        await bench.wait_us(1.0)
        assert lb.value(bench.dut.FORCE) == 1 and lb.value(bench.dut.FSEL) in (1, 3), \
            "VCP not forced to VM with REF stopped"
        await bench.wait_us(1.1)
        await bench.give_ref()
    await reference_fault(dut, disturb)


@cocotb.test()
async def ref_extra_edge(dut):
    """R9: one extra REF pulse (2 ns, mid-cycle)."""
    async def disturb(bench):
        t = (bench.plant.k_ref + 2) * pl.TREF
        bench.plant.extra_ref(t + 6e-9, 2e-9)
        await bench.wait_us(0.2)
        await bench.give_ref()
    await reference_fault(dut, disturb)


@cocotb.test()
async def ref_runt(dut):
    """R9: a 0.3 ns runt on REF, mid-cycle."""
    async def disturb(bench):
        t = (bench.plant.k_ref + 2) * pl.TREF
        bench.plant.extra_ref(t + 7e-9, 0.3e-9)
        await bench.wait_us(0.2)
        await bench.give_ref()
    await reference_fault(dut, disturb)


@cocotb.test()
async def ref_extra_edge_worst_phase(dut):
    """R9 at the worst phase: a 1 ns extra REF pulse 0.2 ns after the REF fall that follows a
    CLK_DIV edge. With the bleed's lock point CLK_DIV lags REF's rise by about 2.5 ns, so the
    detector's UP then runs from the pulse to the next CLK_DIV edge, about three quarters of a
    period, the largest kick one edge gives the loop. Still a reference fault."""
    async def disturb(bench):
        p = bench.plant
        p.extra_placed = None
        p.extra_after_div = (0.2e-9, 1e-9, None)
        t = bench.now()
        while p.extra_placed is None and bench.now() - t < 20e-6:
            await bench.wait_us(0.05)
        assert p.extra_placed is not None, "no REF fall after a CLK_DIV edge within 20 us"
        await bench.wait_us(3.0)
        await bench.give_ref()
        t = p.extra_placed
        before, after = (division_phase(bench, t + a, t + b) for a, b in ((-3e-6, 0), (0, 3e-6)))
        dut._log.info("CLK_DIV against REF's rise: %.2f..%.2f ns before the pulse, %.2f..%.2f ns "
                      "in the 3 us after it (the REF fall at +-5 ns)", *before, *after)
        return t
    await reference_fault(dut, disturb)


@cocotb.test()
async def ref_missing_edge(dut):
    """R9: one REF pulse missing."""
    async def disturb(bench):
        t = (bench.plant.k_ref + 2) * pl.TREF
        bench.plant.stop_ref(t - 1e-9, t + 1e-9)
        await bench.wait_us(3.0)
        await bench.give_ref()
        before, after = (division_phase(bench, t + a, t + b) for a, b in ((-3e-6, 0), (0, 3e-6)))
        dut._log.info("CLK_DIV against REF's rise: %.2f..%.2f ns before the missing pulse, "
                      "%.2f..%.2f ns in the 3 us after it", *before, *after)
        return t + pl.TREF / 2
    await reference_fault(dut, disturb)


# ---------------------------------------------------------------- register port (R12, case 5)

@cocotb.test()
async def writes_refused_while_busy(dut):
    """R12 and case 5: a WORD written back to back after another is refused (PSLVERR, WR_ERR),
    and so are WORD, RAMP and a mode change while the first change runs and during a relock;
    nothing changes, and the first change completes to its own word."""
    bench = await on_loop(dut)
    res = await bench.burst([(lb.WORD, lb.word_of(8.3), True), (lb.WORD, lb.word_of(8.4), True)])
    assert res[0][0] == 0, "the first WORD was refused"
    assert res[1][0] == 1, "a back-to-back WORD was taken while BUSY"
    before = await snapshot(bench)
    assert before[lb.WORD] & 0xFFFFFF == lb.word_of(8.3)
    s = await bench.status()
    assert s & lb.S_BUSY and s & lb.S_WR_ERR, f"STATUS 0x{s:08x} after the refused write"
    for addr, data in ((lb.WORD, lb.word_of(8.5)), (lb.RAMP, 0x200),
                       (lb.CTRL, lb.C_EN | lb.C_INT)):
        assert await bench.write(addr, data) == 1, f"write of 0x{data:x} to 0x{addr:02x} taken while BUSY"
    assert await snapshot(bench) == before, "a refused write changed a register"
    s, ok = await bench.wait_for(lambda s: not s & lb.S_BUSY, CHANGE_US)
    assert ok
    await check_held(bench, 8.3)

    assert await bench.write(lb.CTRL, lb.C_EN | lb.C_CLR) == 0
    assert not (await bench.status()) & lb.S_WR_ERR, "CLR left WR_ERR set"
    assert await bench.write(lb.WORD, lb.word_of(9.8)) == 0
    await bench.wait_us(3)
    s = await bench.status()
    assert s & lb.S_BUSY and not s & lb.S_OE, f"no relock running (STATUS 0x{s:08x})"
    assert await bench.write(lb.WORD, lb.word_of(8.2)) == 1, "WORD taken during a relock"
    assert (await bench.read(lb.WORD)) & 0xFFFFFF == lb.word_of(9.8)
    s, ok = await bench.wait_for(lambda s: not s & lb.S_BUSY, CHANGE_US)
    assert ok
    await check_held(bench, 9.8)


# ---------------------------------------------------------------- VHI mid-ramp (case 4)

@cocotb.test()
async def vhi_raised_mid_ramp(dut):
    """Case 4: VHI sets 1 us into the ramp 8.2 -> 9.02: the ramp stops, OE low, the next band up,
    VM, relock at 9.02 and OE high, with BUSY high from the write until the end."""
    bench = await on_loop(dut)
    band = lb.value(dut.BAND)
    t0 = bench.now()
    assert await bench.write(lb.WORD, lb.word_of(9.02)) == 0
    await bench.wait_us(1.0)
    bench.plant.vhi_force = 1
    t_vhi = bench.now()
    await bench.wait_us(1.0)
    bench.plant.vhi_force = None
    fell = oe_fell(bench, t0)
    assert fell and fell[0] >= t_vhi and fell[0] - t_vhi < 0.2e-6, \
        f"OE not taken low within 0.2 us of VHI (falls: {fell[:2]}, VHI at {t_vhi})"
    seen = []

    def done(s):
        seen.append(s)
        return not s & lb.S_BUSY

    s, ok = await bench.wait_for(done, CHANGE_US, poll_us=1.0)
    assert ok, f"no relock after VHI (STATUS 0x{s:08x})"
    assert all(x & lb.S_BUSY for x in seen[:-1]) and len(seen) > 3
    assert lb.value(dut.BAND) == band + 1, f"band {lb.value(dut.BAND)} after VHI in band {band}"
    await check_held(bench, 9.02, s)


# ---------------------------------------------------------------- ramps across integers (R2)

def mash_word(dut):
    m = dut.u_logic.u_mash
    return lambda: (lb.value(m.nint), lb.value(m.frac), lb.value(m.en))


@cocotb.test()
async def ramps_across_integers(dut):
    """R2: ramps 7.95 -> 8.05 -> 7.95 and 8.95 -> 9.05 -> 8.95 with OE high: the running sum of
    P - N over the division cycles (N the modulator's word L + 1 loads earlier) stays within +-2
    of its mean over the 2 us before the ramps."""
    latency = 2
    for a, b in ((7.95, 8.05), (8.95, 9.05)):
        bench = await on_loop(dut, a)
        bench.trace_word = mash_word(dut)
        bench.words = []
        await bench.wait_us(2)
        n_before = len(bench.words)
        t0 = bench.now()
        for n in (b, a):
            await change(bench, n)
            await check_held(bench, n)
        bench.trace_word = None
        assert not oe_fell(bench, t0), f"OE fell in the ramps {a} <-> {b}"
        words = bench.words
        p = np.array([w[1] for w in words], float)
        nint, frac, en = (np.array([w[2][k] for w in words], float) for k in range(3))
        n = nint + np.where(en > 0, frac / lb.FRAC_ONE, 0.0)
        lag = latency + 1
        s = pl.running_sum(p[lag:], n[:-lag])
        crossed = np.any(nint == int(b)) and np.any(nint == int(a))
        assert crossed, f"the traced word never crossed {int(b)}"
        # the sum's offset is unknown mid-stream: the mean over the 2 us before the ramps, where
        # the modulator's sum is (1 - z^-1)^2 e3 with mean zero
        offset = float(np.mean(s[:n_before - lag]))
        worst = float(np.max(np.abs(s - offset)))
        assert worst <= 2, f"{a} <-> {b}: running sum of P - N reaches {worst:.2f}"
        dut._log.info("%s <-> %s: %d cycles, running sum within %.2f", a, b, p.size, worst)


# ---------------------------------------------------------------- the monitor at every lock phase (T8, Q3)

async def held_quietly(dut, n, us):
    """n held for `us` with the pump's bleed: OE never falls, LOCK stays, REF_FAULT stays clear."""
    bench = await on_loop(dut, n)
    await clear_flags(bench)
    t0 = bench.now()
    await bench.wait_us(us)
    t1 = bench.now()
    dut._log.info("%.2f held %.0f us: CLK_DIV %.2f / %.2f / %.2f ns after REF's rise (least, mean, "
                  "most)", n, us, *division_lag(bench, t0, t1))
    assert not oe_fell(bench, t0), f"OE fell {(oe_fell(bench, t0)[0] - t0) * 1e6:.1f} us into the hold at {n}"
    assert not [t for t, v in bench.lock_changes if t >= t0 and v == 0], f"LOCK fell holding {n}"
    s = await bench.status()
    assert not s & lb.S_REF_FAULT, f"REF_FAULT holding {n} (STATUS 0x{s:08x})"
    await check_held(bench, n, s)


@cocotb.test()
async def holds_7p01_for_100_us(dut):
    """T8: at 7.01 the modulator swings CLK_DIV by +-2.8 ns around the bleed's lock point (REF
    about 2.5 ns ahead), across REF's fall: held 100 us with OE high and no reference fault."""
    await held_quietly(dut, 7.01, 100)


@cocotb.test()
async def holds_7p1_for_100_us(dut):
    """T8: the same at 7.1."""
    await held_quietly(dut, 7.1, 100)


@cocotb.test()
async def ramps_10_pct_from_7_up_and_back(dut):
    """Q3: 7.0 -> 7.7 -> 7.0 with OE high: the ramp's lag moves the mean lock point by about 2 ns
    either way, on top of the modulator's swing; OE never falls and REF_FAULT stays clear."""
    bench = await on_loop(dut, 7.0)
    await clear_flags(bench)
    band = lb.value(dut.BAND)
    t0 = bench.now()
    for n in (7.7, 7.0):
        t1 = bench.now()
        seen = await change(bench, n)
        states = list(dict.fromkeys(lb.STATE_NAME.get(lb.state_of(x)) for x in seen))
        dut._log.info("ramp to %.1f (%s): CLK_DIV %.2f / %.2f / %.2f ns after REF's rise (least, "
                      "mean, most)", n, " ".join(states), *division_lag(bench, t1, bench.now()))
        await check_held(bench, n)
    assert not oe_fell(bench, t0), "OE fell in the ramps 7.0 <-> 7.7"
    assert lb.value(dut.BAND) == band, "band switched in the ramps 7.0 <-> 7.7"
    s = await bench.status()
    assert not s & lb.S_REF_FAULT, f"REF_FAULT in the ramps (STATUS 0x{s:08x})"


@cocotb.test()
async def ramp_across_vm_steps_icp_one_code(dut):
    """Q5: ramps 3.5 % below to 3.5 % above the band's VM and back, where the trim's count
    difference changes from one segment to the other: ICP still moves one code at a time (5 % at
    code 20), at least 32 reference cycles apart, and ends at the trim formula's code."""
    bench = await on_loop(dut)
    band = lb.value(dut.BAND)
    _, table, _, _ = await cal_table(bench)
    n_vm = 15 * table[band][1] / 1024
    low, high = round(0.965 * n_vm, 4), round(1.035 * n_vm, 4)
    assert holds(lb.word_of(low), table[band]) and holds(lb.word_of(high), table[band])
    await change(bench, low)
    assert lb.value(dut.BAND) == band
    for a, b in ((low, high), (high, low)):
        t0 = bench.now()
        steps = []
        watch = cocotb.start_soon(icp_steps(bench, steps))
        await change(bench, b)
        watch.cancel()
        codes = [c for _, c in steps]
        dut._log.info("%.4f -> %.4f across VM (%.4f) in band %d: ICP %s", a, b, n_vm, band, codes)
        assert all(abs(x - y) == 1 for x, y in zip(codes, codes[1:])), \
            f"ICP along the ramp {a} -> {b}: {codes}"
        gaps = [t2 - t1 for (t1, _), (t2, _) in zip(steps, steps[1:])]
        assert all(g >= 32 * pl.TREF - 1e-12 for g in gaps), f"ICP steps {gaps} s apart"
        assert not oe_fell(bench, t0), f"OE fell in the change {a} -> {b}"
        assert lb.value(dut.BAND) == band, "band switched in an in-band change"
        await check_held(bench, b)
        await check_trim(bench, lb.word_of(b))


async def icp_steps(bench, steps):
    """(time, code) of ICP as driven, from now on."""
    steps.append((bench.now(), lb.value(bench.dut.ICP)))
    while True:
        await bench.dut.ICP.value_change
        steps.append((bench.now(), lb.value(bench.dut.ICP)))
