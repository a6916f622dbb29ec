"""lockdet alone: LOCK from the running count difference (second review, case 2) and the
reference monitor (R9), with clean clocks of set periods."""
import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

WINDOW = 256
SYNC = 8                           # cycles of synchroniser and pipeline allowed beyond a window
WATCH = 512                        # the monitor's watch after its first odd division cycle
ALARM_NS = 55                      # from the last REF edge added or lost to the alarm: four
                                   # division cycles, and one more for an edge on a division edge
CENTRE = 12                        # division cycles from LOCK to the monitor's centred level


async def setup(dut, div_ps=10000, div_phase_ps=3000):
    """REF at 100 MHz; CLK_DIV of the given period starting div_phase_ps after a REF edge;
    resets released, acquire high. Returns the CLK_DIV clock."""
    dut.acquire.value = 0
    dut.rst_ref_n.value = 0
    dut.rst_div_n.value = 0
    dut.clk_div.value = 0
    dut._ref_clock = Clock(dut.clk_ref, 10, unit="ns", impl="gpi")
    dut._ref_clock.start(start_high=True)
    await Timer(div_phase_ps, unit="ps")
    div = Clock(dut.clk_div, div_ps, unit="ps", impl="gpi")
    div.start(start_high=True)
    await Timer(50, unit="ns")
    await FallingEdge(dut.clk_ref)
    dut.rst_ref_n.value = 1
    dut.rst_div_n.value = 1
    await ClockCycles(dut.clk_ref, 4)
    dut.acquire.value = 1
    return div


async def cycles_until(dut, cond, limit):
    """REF cycles until cond() holds (checked after each rising edge), or None within limit."""
    for k in range(limit):
        await RisingEdge(dut.clk_ref)
        if cond():
            return k + 1
    return None


async def locked(dut, **kw):
    div = await setup(dut, **kw)
    k = await cycles_until(dut, lambda: dut.lock.value == 1, 4 * WINDOW + 2 * SYNC)
    assert k is not None, "no LOCK within four windows of clean clocks"
    assert k >= 4 * WINDOW - SYNC, f"LOCK after {k} cycles, before four whole windows"
    await ClockCycles(dut.clk_div, CENTRE)
    return div


async def change_period(dut, div, period_ps):
    await RisingEdge(dut.clk_div)
    div.stop()
    Clock(dut.clk_div, period_ps, unit="ps", impl="gpi", period_high=period_ps // 2).start(start_high=False)


@cocotb.test()
async def holds_lock_with_clean_clocks(dut):
    """LOCK after four windows and kept for 20 more; no reference fault."""
    await locked(dut)
    k = await cycles_until(dut, lambda: dut.lock.value == 0 or dut.alarm_div.value == 1
                           or dut.slip_ref.value == 1, 20 * WINDOW)
    assert k is None, f"LOCK dropped or the monitor spoke after {k} cycles with clean clocks"


async def lasting_error(dut, period_ps, windows):
    div = await locked(dut)
    await change_period(dut, div, period_ps)
    k = await cycles_until(dut, lambda: dut.lock.value == 0, windows * WINDOW + SYNC)
    err = 1e4 / period_ps - 1
    assert k is not None, f"LOCK held {windows} windows with a lasting {err * 100:+.2f} % error"
    dut._log.info("LOCK lost %d cycles (%.2f windows) after a %+.2f %% error", k, k / WINDOW, err * 100)


@cocotb.test()
async def loses_lock_0p3_pct(dut):
    """Case 2: CLK_DIV 0.3 % fast (0.77 counts a window) loses LOCK within six windows."""
    await lasting_error(dut, 9970, 6)


@cocotb.test()
async def loses_lock_1_pct(dut):
    """Case 2: CLK_DIV 1 % fast (2.6 counts a window, under 4 in any one window) loses LOCK
    within two windows."""
    await lasting_error(dut, 9900, 2)


@cocotb.test()
async def loses_lock_1_pct_slow(dut):
    """Case 2, the other sign: CLK_DIV 1 % slow."""
    await lasting_error(dut, 10100, 2)


@cocotb.test()
async def monitor_sees_a_stopped_reference(dut):
    """R9: with LOCK, REF stopped low sets the fault within seven division cycles (two cycles
    without an edge, the two-flop synchroniser and the registered count)."""
    await locked(dut)
    await ClockCycles(dut.clk_ref, 8)
    assert dut.fault_div.value == 0
    await FallingEdge(dut.clk_ref)
    dut._ref_clock.stop()          # REF stays low
    for _ in range(7):
        await RisingEdge(dut.clk_div)
        if dut.fault_div.value == 1:
            break
    assert dut.fault_div.value == 1, "no reference fault with REF stopped"
    assert dut.slip_div.value == 0, "REF stopped taken for a slip"


# ---------------------------------------------------------------- the monitor's verdict

async def watch_monitor(dut, limit):
    """Division cycles from now to the alarm and to the verdict ('fault' or 'slip'), within limit;
    a verdict is read in CLK_DIV, before its synchroniser. The alarm's time (ns) goes into
    dut._alarm_ns."""
    alarm = None
    for k in range(1, limit + 1):
        await RisingEdge(dut.clk_div)
        if alarm is None and dut.alarm_div.value == 1:
            alarm = k
            dut._alarm_ns = get_sim_time("ns")
        fault, slip = int(dut.fault_div.value), int(dut.slip_div.value)
        if fault or slip:
            assert not (fault and slip), f"fault and slip together after {k} cycles"
            return alarm, k, "fault" if fault else "slip"
    return alarm, None, None


async def reference_glitch(dut, changes):
    """From a REF rising edge (time 0 here), REF is driven by the (time_ns, level) changes of one
    period pair instead of the clock, which takes over again at 20 ns on its own grid."""
    await RisingEdge(dut.clk_ref)
    dut._ref_clock.stop()
    dut._glitch_ns = get_sim_time("ns")
    t = 0.0
    for when, level in changes:
        await Timer(round((when - t) * 1000), unit="ps")
        dut.clk_ref.value = level
        t = when
    await Timer(round((20 - t) * 1000), unit="ps")
    dut._ref_clock = Clock(dut.clk_ref, 10, unit="ns", impl="gpi")
    dut._ref_clock.start(start_high=True)


async def isolated_fault(dut, changes, edge_ns):
    """changes as for reference_glitch; edge_ns is when the last REF edge added or lost comes."""
    await locked(dut)
    await ClockCycles(dut.clk_ref, 8)
    cocotb.start_soon(reference_glitch(dut, changes))
    alarm, k, kind = await watch_monitor(dut, WATCH + 3 * SYNC)
    assert alarm is not None, "no alarm (OE stays high)"
    late = dut._alarm_ns - dut._glitch_ns - edge_ns
    assert 0 < late <= ALARM_NS, f"alarm {late:.1f} ns after the REF edge added or lost"
    assert kind == "fault", f"verdict {kind} after {k} cycles for a REF edge added or lost"
    assert WATCH - SYNC <= k - alarm <= WATCH + SYNC, \
        f"fault {k - alarm} cycles after the alarm, not at the end of the {WATCH}-cycle watch"
    for _ in range(4):
        await RisingEdge(dut.clk_ref)
    assert dut.fault_ref.value == 1 and dut.slip_ref.value == 0 and dut.lock.value == 1


@cocotb.test()
async def extra_edge_is_a_fault(dut):
    """R9: one extra REF pulse (2 ns, mid-cycle) raises the alarm at once and is a reference fault
    at the end of the watch, since the count then stays one ahead."""
    await isolated_fault(dut, [(5, 0), (6, 1), (8, 0), (10, 1), (15, 0)], 8)


@cocotb.test()
async def extra_edge_just_before_a_division_edge(dut):
    """R9: the extra fall 0.1 ns before a CLK_DIV edge (CLK_DIV 3 ns after REF), the closest it can
    come to the edge that samples it."""
    await isolated_fault(dut, [(5, 0), (10, 1), (12.9, 0), (13.0, 1), (15, 0)], 13.0)


@cocotb.test()
async def runt_is_a_fault(dut):
    """R9: a 0.3 ns runt on REF, mid-cycle."""
    await isolated_fault(dut, [(5, 0), (7, 1), (7.3, 0), (10, 1), (15, 0)], 7.3)


@cocotb.test()
async def missing_edge_is_a_fault(dut):
    """R9: one REF pulse missing, so the count falls two half periods behind."""
    await isolated_fault(dut, [(5, 0)], 15)


async def lasting_slip(dut, period_ps, kind):
    """LOCK with clean clocks, then CLK_DIV at period_ps: the monitor's verdict must be kind."""
    div = await locked(dut)
    await change_period(dut, div, period_ps)
    step = 10000 / abs(10000 - period_ps)                 # division cycles a slip
    alarm, k, seen = await watch_monitor(dut, int(1.2 * step) + WATCH + 4 * SYNC)
    err = 1e4 / period_ps - 1
    assert alarm is not None, f"no alarm with a lasting {err * 100:+.2f} % error"
    assert seen == kind, f"{err * 100:+.2f} %: verdict {seen} after {k} cycles, not {kind}"
    dut._log.info("%+.2f %%: alarm after %d division cycles, %s %d cycles later", err * 100, alarm,
                  seen, k - alarm)
    return k - alarm, step


@cocotb.test()
async def slip_at_0p2_pct(dut):
    """A lasting +0.2 % error slips every 500 division cycles, inside the 512-cycle watch: a slip,
    found at the second step, not a reference fault."""
    delay, step = await lasting_slip(dut, 9980, "slip")
    assert abs(delay - step) <= SYNC


@cocotb.test()
async def slip_at_minus_0p2_pct(dut):
    """The same error the other way (CLK_DIV slow, two REF falls in the slipping cycle)."""
    delay, step = await lasting_slip(dut, 10020, "slip")
    assert abs(delay - step) <= SYNC


@cocotb.test()
async def slip_rate_below_the_watch_is_a_fault(dut):
    """+0.19 % slips every 526 division cycles, beyond the watch: the monitor's path (a reference
    fault at the end of the watch), the rule's lower edge."""
    delay, _ = await lasting_slip(dut, 9981, "fault")
    assert abs(delay - WATCH) <= SYNC


@cocotb.test()
async def slip_rate_below_the_watch_is_a_fault_slow(dut):
    """-0.19 %, the other sign."""
    delay, _ = await lasting_slip(dut, 10019, "fault")
    assert abs(delay - WATCH) <= SYNC


@cocotb.test()
async def slip_at_25_pct(dut):
    """+25 % (CLK_DIV at 8 ns) steps every 5 division cycles, one more than the stopped
    reference's gap of 4: still a slip, the rule's upper edge."""
    delay, step = await lasting_slip(dut, 8000, "slip")
    assert delay == step


@cocotb.test()
async def steps_every_cycle_are_a_fault(dut):
    """+100 % (CLK_DIV at 5 ns) moves the level a half period every division cycle, as a stopped
    or bursting REF would: three beyond the window within two cycles of the alarm is a fault."""
    delay, _ = await lasting_slip(dut, 5000, "fault")
    assert delay <= 3


# ---------------------------------------------------------------- every phase the loop takes (T8, Q3)

LOCK_POINT_NS = 2.6                # REF ahead of CLK_DIV in lock: the pump's bleed of 0.25 Icp
RAMP_LAG_NS = 2.4                  # a ramp's lag either way, so the mean runs 0.2..5.0 ns
WORST_WORD = 7.01                  # the modulator's widest swing, +-2 VCO periods at 700 MHz


def modulator_phase_ns(word, cycles):
    """CLK_DIV's phase against its mean from the bit-exact modulator: the running sum of P - N,
    in VCO periods of 10 ns / N."""
    import sys
    from pathlib import Path
    root = str(Path(__file__).resolve().parents[2])
    if root not in sys.path:
        sys.path.insert(0, root)
    from model import mash
    nint, frac = mash.split_word(word)
    p, _ = mash.mash111(int(nint), int(frac), n=cycles)
    phase = np.cumsum(p - word) * 10.0 / word
    return phase - phase.mean()


async def drive_division(dut, offset_ns):
    """CLK_DIV rises at each REF period plus the lock point plus offset_ns(k), high for 2.8 ns."""
    t0 = get_sim_time("ps")
    k = 0
    while True:
        at = t0 + round((10.0 * k + LOCK_POINT_NS + offset_ns(k)) * 1e3)
        await Timer(max(at - get_sim_time("ps"), 1), unit="ps")
        dut.clk_div.value = 1
        await Timer(2800, unit="ps")
        dut.clk_div.value = 0
        k += 1


async def phase_locked(dut, mean_ns, jitter=True):
    """lockdet locked with CLK_DIV at the lock point, the modulator's swing of WORST_WORD and the
    mean phase mean_ns(k) from the start of the swing (k division cycles)."""
    dut.acquire.value = 0
    dut.rst_ref_n.value = 0
    dut.rst_div_n.value = 0
    dut.clk_div.value = 0
    dut._ref_clock = Clock(dut.clk_ref, 10, unit="ns", impl="gpi")
    dut._ref_clock.start(start_high=True)
    await RisingEdge(dut.clk_ref)
    start = 4 * WINDOW + 200
    swing = modulator_phase_ns(WORST_WORD, 4096) if jitter else np.zeros(1)

    def phase(k):
        return 0.0 if k < start else mean_ns(k - start)

    def jitter_at(k):
        return 0.0 if k < start else swing[(k - start) % len(swing)]

    cocotb.start_soon(drive_division(dut, lambda k: phase(k) + jitter_at(k)))
    await Timer(50, unit="ns")
    await FallingEdge(dut.clk_ref)
    dut.rst_ref_n.value = 1
    dut.rst_div_n.value = 1
    await ClockCycles(dut.clk_ref, 4)
    dut.acquire.value = 1
    k = await cycles_until(dut, lambda: dut.lock.value == 1, start - 50)
    assert k is not None, "no LOCK at the lock point"
    await ClockCycles(dut.clk_ref, start - k)


def ramp_lag(k):
    """The mean phase over a ramp up, a hold, a ramp down and back: 2.6 -> 5.0 -> 0.2 -> 2.6 ns."""
    legs = [(300, 0.0), (400, RAMP_LAG_NS), (800, RAMP_LAG_NS), (1200, -RAMP_LAG_NS),
            (1700, -RAMP_LAG_NS), (2000, 0.0)]
    last_k, last_v = 0, 0.0
    for end, v in legs:
        if k < end:
            return last_v + (v - last_v) * (k - last_k) / (end - last_k)
        last_k, last_v = end, v
    return 0.0


@cocotb.test()
async def holds_at_every_phase_the_loop_takes(dut):
    """T8, Q3: CLK_DIV swung by the modulator at 7.01 (+-2.8 ns) on a mean that runs from the lock
    point to 5.0 ns and to 0.2 ns, as ramps up and down move it: no alarm, LOCK kept."""
    await phase_locked(dut, ramp_lag)
    k = await cycles_until(dut, lambda: dut.lock.value == 0 or dut.alarm_div.value == 1
                           or dut.fault_ref.value == 1 or dut.slip_ref.value == 1, 2200)
    assert k is None, f"the monitor spoke {k} cycles into the phase sweep"


async def caught_at(dut, mean, changes, edge_ns, stop=False):
    """At a held mean phase with the modulator's swing, a REF disturbance raises the alarm within
    100 ns of its last edge, and the verdict is a fault."""
    await phase_locked(dut, lambda k: mean)
    await ClockCycles(dut.clk_ref, 100)
    assert dut.alarm_div.value == 0, "alarm before the disturbance"
    if stop:
        await FallingEdge(dut.clk_ref)
        t0 = get_sim_time("ns")
        dut._ref_clock.stop()
        dut._glitch_ns = t0
    else:
        cocotb.start_soon(reference_glitch(dut, changes))
    alarm, k, kind = await watch_monitor(dut, WATCH + 4 * SYNC)
    assert alarm is not None, "no alarm"
    late = dut._alarm_ns - dut._glitch_ns - edge_ns
    assert late <= 100, f"alarm {late:.1f} ns after the disturbance"
    assert kind == "fault", f"verdict {kind} after {k} cycles"
    dut._log.info("mean %.1f ns: alarm %.1f ns after the disturbance, fault %d cycles later",
                  LOCK_POINT_NS + mean, late, k - alarm)


@cocotb.test()
async def extra_edge_caught_at_the_early_extreme(dut):
    """Q3: one extra 2 ns REF pulse with the mean at 0.2 ns and the modulator's swing."""
    await caught_at(dut, -RAMP_LAG_NS, [(5, 0), (6, 1), (8, 0), (10, 1), (15, 0)], 8)


@cocotb.test()
async def extra_edge_caught_at_the_late_extreme(dut):
    """Q3: the same with the mean at 5.0 ns."""
    await caught_at(dut, RAMP_LAG_NS, [(5, 0), (6, 1), (8, 0), (10, 1), (15, 0)], 8)


@cocotb.test()
async def runt_caught_at_the_early_extreme(dut):
    """Q3: a 0.3 ns runt with the mean at 0.2 ns."""
    await caught_at(dut, -RAMP_LAG_NS, [(5, 0), (7, 1), (7.3, 0), (10, 1), (15, 0)], 7.3)


@cocotb.test()
async def runt_caught_at_the_late_extreme(dut):
    """Q3: a 0.3 ns runt with the mean at 5.0 ns."""
    await caught_at(dut, RAMP_LAG_NS, [(5, 0), (7, 1), (7.3, 0), (10, 1), (15, 0)], 7.3)


@cocotb.test()
async def missing_edge_caught_at_the_early_extreme(dut):
    """Q3: one REF pulse missing with the mean at 0.2 ns."""
    await caught_at(dut, -RAMP_LAG_NS, [(5, 0)], 15)


@cocotb.test()
async def missing_edge_caught_at_the_late_extreme(dut):
    """Q3: one REF pulse missing with the mean at 5.0 ns."""
    await caught_at(dut, RAMP_LAG_NS, [(5, 0)], 15)


@cocotb.test()
async def stop_caught_at_the_early_extreme(dut):
    """Q3: REF stopped low with the mean at 0.2 ns."""
    await caught_at(dut, -RAMP_LAG_NS, None, 0, stop=True)


@cocotb.test()
async def stop_caught_at_the_late_extreme(dut):
    """Q3: REF stopped low with the mean at 5.0 ns."""
    await caught_at(dut, RAMP_LAG_NS, None, 0, stop=True)
