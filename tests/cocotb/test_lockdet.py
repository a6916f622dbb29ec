"""lockdet alone: LOCK from the running count difference (second review, case 2) and the
reference monitor (R9), with clean clocks of set periods."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

WINDOW = 256
SYNC = 8                           # cycles of synchroniser and pipeline allowed beyond a window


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
    return div


async def change_period(dut, div, period_ps):
    await RisingEdge(dut.clk_div)
    div.stop()
    Clock(dut.clk_div, period_ps, unit="ps", impl="gpi").start(start_high=False)


@cocotb.test()
async def holds_lock_with_clean_clocks(dut):
    """LOCK after four windows and kept for 20 more; no reference fault."""
    await locked(dut)
    k = await cycles_until(dut, lambda: dut.lock.value == 0 or dut.fault_div.value == 1, 20 * WINDOW)
    assert k is None, f"LOCK or the monitor dropped after {k} cycles with clean clocks"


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
    """R9: with LOCK, REF stopped low sets the fault within six division cycles (two REF periods
    missing and the two-flop synchroniser)."""
    await locked(dut)
    await ClockCycles(dut.clk_ref, 8)
    assert dut.fault_div.value == 0
    await FallingEdge(dut.clk_ref)
    dut._ref_clock.stop()          # REF stays low
    for _ in range(6):
        await RisingEdge(dut.clk_div)
        if dut.fault_div.value == 1:
            break
    assert dut.fault_div.value == 1, "no reference fault with REF stopped"
