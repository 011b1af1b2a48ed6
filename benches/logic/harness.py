# =============================================================================
# harness.py : the logic in Icarus, closed around the plant
# =============================================================================
from collections import deque

from cocotb.triggers import ReadOnly, Timer

from lumphase.logic_checks import unpack_control
from lumphase.model.plant import Plant

# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------
CTRL, NINT, FRAC_NUM, FRAC_DEN, BAND, ICP, DTC_GAIN, LMS_MU, LOCK_CFG, STATUS, GAIN, KVCO, TRIM = range(13)

ENABLE = 1 << 0
COMMIT = 1 << 1
RETRAIN = 1 << 2
CAL_EN = 1 << 3
BAND_MANUAL = 1 << 4
ICP_MANUAL = 1 << 5
TRIM_MANUAL = 1 << 6
IRQ_ALL = 0xF << 8

LOCK, LOST, ALARM, CAL_FAIL, REFUSED, BUSY, VHI, VLO = (1 << bit for bit in range(8))
TRIM_FAIL = 1 << 12

STATES = ["off", "bias", "preset", "ring", "search", "pump", "acquire", "calibrate", "locked"]
SEARCH_STATE, PUMP_STATE, LOCKED_STATE = 4, 5, 8

# reset values of the control word's fields
RESET_CONTROL = {"state": 0, "band": 8, "icp": 1, "cp_en": 0, "preset": 1, "preset_hi": 0,
                 "start": 1, "fast": 0, "bias_en_n": 1, "lock": 0, "irq": 0}

SETUP_PS = 200
RESET_OFFSET_PS = 100_000


class BenchFailure(AssertionError):
    """A run that left the bench without a result to judge."""


class Loop:
    """One power-up of the logic against a fresh plant.

    Each plant event becomes a clock edge or a sign change at the plant's
    own time. The outputs are read after each edge and handed to the plant
    before it moves on, so the ratio, code and sequencer outputs take effect
    exactly where the pipeline puts them.
    """

    def __init__(self, dut, params, seed=1, temperature=None, now_ps=0):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, temperature=temperature, seed=seed)
        self.now_ps = now_ps
        self.offset_ps = now_ps + RESET_OFFSET_PS
        self.ref_high = False
        self.div_high = False
        self.references = 0
        self.dividers = 0
        self.control = None
        self.fields = {}
        self.bus = deque()
        self.bus_phase = 0
        self.read_value = None
        self.vhi = self.vlo = 0
        self.sign_mode = "normal"
        self.pending_sign = None
        self.last_sign = 0
        self.watch = None
        self.bus_done = None
        self.residue = 0

    # -------------------------------------------------------------------------
    # Reset and bus
    # -------------------------------------------------------------------------
    async def reset(self):
        dut = self.dut
        await self.wait_ps(1000)
        for name in ("clk_ref", "clk_div", "sel", "enable", "write", "sign", "vhi", "vlo"):
            getattr(dut, name).value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 1
        await self.wait_ps(1000)
        dut.rst_n.value = 0
        await self.wait_ps(20_000)
        dut.rst_n.value = 1
        if self.now_ps >= self.offset_ps:
            raise BenchFailure("reset ran past the plant's start")

    async def wait_ps(self, span):
        await Timer(span, "ps")
        self.now_ps += span

    async def write(self, address, data):
        self.bus.append(("write", address, data))
        while self.bus:
            await self.step()

    async def read(self, address):
        self.bus.append(("read", address, 0))
        while self.bus:
            await self.step()
        return self.read_value

    def _bus_edge(self):
        """Drive the bus for the next reference edge, after the one just taken."""
        if not self.bus:
            return
        kind, address, data = self.bus[0]
        dut = self.dut
        if self.bus_phase == 0:
            dut.sel.value = 1
            dut.enable.value = 0
            dut.write.value = int(kind == "write")
            dut.addr.value = address
            dut.wdata.value = data
            self.bus_phase = 1
        elif self.bus_phase == 1:
            dut.enable.value = 1
            self.bus_phase = 2
        else:
            dut.sel.value = 0
            dut.enable.value = 0
            dut.write.value = 0
            self.bus_phase = 0
            self.bus.popleft()
            self.bus_done = kind

    # -------------------------------------------------------------------------
    # Events
    # -------------------------------------------------------------------------
    async def _lower(self, clock, until_ps):
        span = max(1, (until_ps - self.now_ps) // 2)
        await self.wait_ps(span)
        getattr(self.dut, clock).value = 0

    async def step(self):
        """Take the plant's next event into the logic and return it."""
        plant = self.plant
        dut = self.dut
        event = plant.advance()
        when = self.offset_ps + round(event.time * 1e12)
        if when <= self.now_ps:
            when = self.now_ps + 1
        kind = event.kind

        if kind == "ref":
            if self.ref_high:
                await self._lower("clk_ref", when)
            await self.wait_ps(when - self.now_ps)
            if self.div_high:
                dut.clk_div.value = 0
                self.div_high = False
            dut.clk_ref.value = 1
            self.ref_high = True
            self.references += 1

            # comparator outputs of this edge reach the logic after it
            if event.vhi != self.vhi:
                dut.vhi.value = self.vhi = event.vhi
            if event.vlo != self.vlo:
                dut.vlo.value = self.vlo = event.vlo
            self.bus_done = None
            self._bus_edge()

            await ReadOnly()
            plant.trim = int(dut.trim.value)
            word = int(dut.control.value)
            if word != self.control:
                self.control = word
                self._apply_control(unpack_control(word))
            if self.bus_done == "read":
                self.read_value = int(dut.rdata.value)
            if self.watch is not None:
                self.watch(self, event)

        elif kind == "div":
            if self.div_high:
                await self._lower("clk_div", when)
            if self.pending_sign is not None and self.sign_mode == "before_edge" and when - self.now_ps > 1:
                await self.wait_ps(max(1, min(when - SETUP_PS, when - 1) - self.now_ps))
                dut.sign.value = self.pending_sign
                self.pending_sign = None
            await self.wait_ps(when - self.now_ps)
            if self.ref_high:
                dut.clk_ref.value = 0
                self.ref_high = False
            dut.clk_div.value = 1
            self.div_high = True
            self.dividers += 1
            if self.pending_sign is not None and self.sign_mode != "normal":
                dut.sign.value = self.pending_sign
                self.pending_sign = None

            await ReadOnly()
            plant.trim = int(dut.trim.value)
            word = int(dut.divider.value)
            plant.ratio = word >> 8 & 0x1F
            plant.code = word & 0xFF
            self.residue = word >> 13
            if self.watch is not None:
                self.watch(self, event)

        else:
            self.last_sign = event.sign
            if self.sign_mode == "normal":
                await self.wait_ps(when - self.now_ps)
                dut.sign.value = event.sign
            else:
                self.pending_sign = event.sign
            if self.watch is not None:
                self.watch(self, event)
        return event

    def _apply_control(self, fields):
        plant = self.plant
        old = self.fields
        for name in ("band", "icp", "cp_en", "preset", "preset_hi", "start", "fast", "bias_en_n"):
            if fields[name] != old.get(name):
                setattr(plant, name, fields[name])
        self.fields = fields

    async def run(self, cycles, until=None):
        """Run for up to cycles reference edges; True as soon as until(self) holds."""
        stop = self.references + cycles
        while self.references < stop:
            event = await self.step()
            if event.kind == "ref" and until is not None and until(self):
                return True
        return until is None

    # -------------------------------------------------------------------------
    # Views
    # -------------------------------------------------------------------------
    @property
    def state(self):
        return self.fields.get("state", 0)

    @property
    def locked(self):
        return bool(self.fields.get("lock", 0))

    def peek(self, path):
        handle = self.dut
        for name in path.split("."):
            handle = getattr(handle, name)
        return int(handle.value)

    @property
    def gain_word(self):
        return self.peek("dut.path.tracker.acc") >> 21

    @property
    def gain_codes(self):
        return self.peek("dut.path.tracker.acc") / (1 << 25)

    @property
    def trim(self):
        return int(self.dut.trim.value)
