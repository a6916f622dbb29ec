"""cocotb side of the closed loop: poise_logic's pins against the plant, and the register port."""
import math
import os

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant as pl

# register map (doc/logic.md, "Registers")
ID, CTRL, WORD, RAMP, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10
TUNE, OVERRIDE, SEG, CALINFO, DIVTOP = 0x14, 0x18, 0x1C, 0x20, 0x24
CAL_LM, CAL_H, CAL_STRIDE = 0x80, 0x84, 8
C_EN, C_START, C_INT, C_OVR, C_CLR = 1, 2, 4, 8, 16
S_LOCK, S_BUSY, S_OE, S_CAL_ERR, S_REF_FAULT, S_WR_ERR, S_INT, S_DIV_DEAD, S_LOCK_TO = \
    (1 << k for k in range(9))
STATE = dict(OFF=0, BIAS=1, ALIVE=2, CAL=3, CHOOSE=4, RECOUNT=5, TRIM=6, LOAD=7, VM=8, CLOSE=9,
             HOLD=10, RAMP=11, RETRIM=12, SETTLE=13, FAULT=14, ERROR=15, DRAIN=16)
STATE_NAME = {v: k for k, v in STATE.items()}
WORD_MIN, WORD_MAX = 0x700000, 0xA00000
FRAC_ONE = 1 << 20
CAL_CYCLES, SEG_CYCLES, CAL_MODULUS = 1024, 8192, 15

CONTROLS = (("EN", "en"), ("BAND", "band"), ("ICP", "icp"), ("FORCE", "force"), ("FSEL", "fsel"))


def word_of(n):
    """WORD register value for N (Nint in [23:20], F in [19:0]), F rounded to the nearest LSB."""
    if not (isinstance(n, (int, float)) and math.isfinite(n)):
        raise ValueError(f"word {n!r}")
    w = int(round(n * FRAC_ONE))
    if w < 0 or w >= 16 * FRAC_ONE:
        raise ValueError(f"word {n} outside the 24-bit field")
    return w


def n_of(word):
    return (word & 0xFFFFFF) / FRAC_ONE


def state_of(status):
    return (status >> 16) & 0x1F


def value(sig, default=0):
    v = sig.value
    return int(v) if v.is_resolvable else default


class LogicBench:
    """One closed loop: the DUT, a plant from tests/cases/ and the pins between them."""

    def __init__(self, dut, case="plant_tt.toml", vctrl0=None):
        self.dut = dut
        self.corner = pl.load_case(case)
        self.plant = pl.Plant(self.corner, vctrl0=vctrl0)
        self.t0_ps = get_sim_time("ps")
        self.pins = {"CLK_REF": dut.ref_pin, "CLK_DIV": dut.CLK_DIV, "VHI": dut.VHI, "VLO": dut.VLO}
        self.oe_changes = []                   # (plant time, value)
        self.lock_changes = []
        self.trace_word = None                 # a function that reads the modulator's word, or None
        self.words = []                        # (time, P loaded, word in effect) while traced
        self.tasks = []
        self.ref_request = None
        self._todo = None
        self._now = self.t0_ps
        self._last_rise = -1

    def now(self):
        return (get_sim_time("ps") - self.t0_ps) * 1e-12

    # -------------------------------------------------------- start

    async def start(self, reset_cycles=4):
        """Inputs driven, RST_N asserted for a few cycles and released; the plant starts at a
        rising edge of the testbench's reference clock."""
        d = self.dut
        for name in ("PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA", "CLK_DIV", "VHI", "VLO",
                     "ref_ext", "ref_pin"):
            getattr(d, name).value = 0
        d.RST_N.value = 0
        await RisingEdge(d.ref_clk)
        self.t0_ps = get_sim_time("ps")
        self.plant.ref_pins = False
        self._now = self.t0_ps
        self.resume()
        await Timer(reset_cycles * 10, unit="ns")
        await FallingEdge(d.CLK_REF)
        d.RST_N.value = 1
        await Timer(1, unit="ns")

    def resume(self):
        """(Re)starts the driver and the watchers, e.g. in a later test on the same loop."""
        d = self.dut
        self.stop()
        self.tasks = [cocotb.start_soon(self._drive())]
        for port, name in CONTROLS:
            self.tasks.append(cocotb.start_soon(self._watch(getattr(d, port), name)))
        self.tasks.append(cocotb.start_soon(self._watch_flag(d.OE, "oe", self.oe_changes)))
        self.tasks.append(cocotb.start_soon(self._watch_flag(d.LOCK, "lock", self.lock_changes)))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def _wait(self, when):
        if when > self._now:
            await Timer(when - self._now, unit="ps")
            self._now = when

    async def _drive(self):
        """Plays the plant's events against the simulation. A pin change waits for its time; a
        load (P read) waits too if the last CLK_DIV rise has not been simulated yet, since P
        changes on it; and the plant never runs more than a reference period ahead. Pins not
        yet written when a test ends are written first when the next one resumes."""
        p, d = self.plant, self.dut
        self._now = max(self._now, get_sim_time("ps"))
        if self._todo:
            when, pins = self._todo
            await self._wait(when)
            self._write(pins)
        while True:
            t, kind = p.next_event()
            when = self.t0_ps + int(round(t * 1e12))
            if kind == pl.LOAD:
                if self._now <= self._last_rise:
                    await self._wait(when)
                p.p_in = value(d.P, 15)
                if self.trace_word is not None:
                    self.words.append((t, p.p_in, self.trace_word()))
                pins = p.fire()
                if pins:
                    self._todo = (when, pins)
                    await self._wait(when)
                    self._write(pins)
                continue
            if kind == pl.REF_RISE and p._ref_src == "nominal" and when - 1 > self._now:
                take = self.ref_request == "take" and not p.ref_pins
                give = self.ref_request == "give" and p.ref_pins and not p.ref_level \
                    and not p._ref_blocked(t)
                if take or give:                       # both REF sources low here
                    await self._wait(when - 1)
                    d.ref_pin.value = 0
                    d.ref_ext.value = int(take)
                    p.ref_pins = take
                    self.ref_request = None
            pins = p.fire()
            if not pins:
                if kind == pl.REF_RISE and when - self._now > 10_000:
                    await self._wait(when)
                continue
            self._todo = (when, pins)
            await self._wait(when)
            self._write(pins)

    def _write(self, pins):
        for name, v in pins:
            self.pins[name].value = v
            if name == "CLK_DIV" and v:
                self._last_rise = self._now
        self._todo = None

    async def take_ref(self):
        """The plant drives REF (and its disturbances) from the next nominal rise on."""
        self.ref_request = "take"
        while not self.plant.ref_pins:
            await Timer(10, unit="ns")

    async def give_ref(self):
        """REF back to the clock at a nominal rise, once the plant's own REF is low."""
        self.ref_request = "give"
        while self.plant.ref_pins:
            await Timer(10, unit="ns")

    async def _watch(self, sig, name):
        p = self.plant
        p.set_ctrl(name, value(sig))
        while True:
            await sig.value_change
            p.set_ctrl(name, value(sig))

    async def _watch_flag(self, sig, name, changes):
        while True:
            v = value(sig)
            setattr(self.plant, name, v)
            changes.append((self.now(), v))
            await sig.value_change

    # -------------------------------------------------------- register port

    async def burst(self, accesses):
        """Accesses (addr, data, write) back to back, with no idle cycle between them.
        Returns [(PSLVERR, PRDATA)] as seen in each access phase."""
        d = self.dut
        out = []
        await FallingEdge(d.CLK_REF)
        for addr, data, write in accesses:
            d.PSEL.value = 1
            d.PENABLE.value = 0
            d.PWRITE.value = int(write)
            d.PADDR.value = addr
            d.PWDATA.value = data
            await FallingEdge(d.CLK_REF)
            d.PENABLE.value = 1
            await ReadOnly()
            ready, err, rdata = d.PREADY.value, d.PSLVERR.value, d.PRDATA.value
            if not (ready.is_resolvable and int(ready) == 1):
                raise AssertionError(f"PREADY is {ready} in an access phase")
            if not (err.is_resolvable and rdata.is_resolvable):
                raise AssertionError(f"PSLVERR {err} or PRDATA {rdata} unknown in an access phase")
            out.append((int(err), int(rdata)))
            await FallingEdge(d.CLK_REF)              # completed on the rising edge between
        d.PSEL.value = 0
        d.PENABLE.value = 0
        d.PWRITE.value = 0
        return out

    async def _access(self, addr, data, write):
        return (await self.burst([(addr, data, write)]))[0]

    async def write(self, addr, data):
        """Returns PSLVERR of the access."""
        err, _ = await self._access(addr, data, True)
        return err

    async def read(self, addr):
        _, data = await self._access(addr, 0, False)
        return data

    async def status(self):
        return await self.read(STATUS)

    # -------------------------------------------------------- waiting

    async def wait_us(self, us):
        await Timer(int(round(us * 1e6)), unit="ps")

    async def wait_for(self, cond, timeout_us, poll_us=2.0):
        """Poll STATUS every poll_us until cond(status) holds; returns (status, held)."""
        t_end = self.now() + timeout_us * 1e-6
        while True:
            s = await self.status()
            if cond(s):
                return s, True
            if self.now() > t_end:
                return s, False
            await self.wait_us(poll_us)

    async def start_up(self, n, timeout_us=1500):
        """WORD, then EN and START; waits until the channel is held or the start-up gives up.
        Returns STATUS at the end."""
        assert await self.write(WORD, word_of(n)) == 0, "WORD refused before start-up"
        assert await self.write(CTRL, C_EN | C_START) == 0, "CTRL refused"
        s, _ = await self.wait_for(lambda s: state_of(s) in (STATE["HOLD"], STATE["ERROR"])
                                   and not s & S_BUSY, timeout_us)
        return s

    # -------------------------------------------------------- measurements

    def log(self):
        return pl.log_arrays(self.plant.log)

    def freq(self, t1, t2):
        L = self.log()
        return pl.mean_frequency(L["t"], L["theta"], t1, t2)

    def oe_excursion(self, f_lo, f_hi, t_from=0.0, cycles=10):
        L = self.log()
        sel = L["t"] >= t_from
        return pl.oe_excursion(L["t"][sel], L["theta"][sel], L["oe"][sel], f_lo, f_hi, cycles)


def case_name():
    return os.environ.get("PLANT_CASE", "plant_tt.toml")
