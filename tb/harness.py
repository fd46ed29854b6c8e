import math
from dataclasses import dataclass, field

from cocotb import simtime
from cocotb.triggers import ReadOnly, Timer

from tb import analog

PS = 1e-12
PERIOD_PS = 4000
REF100_PERIOD_PS = 10000
STOPPED_STEP_PS = 500  # the controls are read this often while the reference is stopped

# REGISTERS
CONTROL, NDIV, BAND, ICODE, STATUS, KV_COUNT, SEARCH_COUNT, VERSION, MODE = range(9)
REF100_BIT, FRACTIONAL_BIT = 1, 2
START_BIT, RELOCK_BIT, AUTO_RELOCK_BIT, MANUAL_BAND_BIT = (1 << bit for bit in range(4))
LOCK_BIT, LOSS_BIT, FAIL_BIT, BAD_WRITE_BIT = (1 << bit for bit in range(4))
REFERENCE_LOST_BIT = 1 << 7

RESET_OUTPUTS = dict(band=8, icode=12, ndiv=16, div_rst=1, psel=4, pre_vc=1, pre_fil=1, loop_en=0, bias_byp=1,
                     irange=0, lock=0)


class HarnessError(AssertionError):
    pass


@dataclass
class Record:
    """One reference cycle: the controller's outputs after its edge, its registers and the analog state.

    While the reference is stopped a record stands for one step of
    STOPPED_STEP_PS instead, with reference 0.
    """
    cycle: int
    time: float  # s, the reference edge
    rst_n: int
    controls: analog.Controls
    lock: int
    status: int
    search_count: int
    kv_count: int
    vc: float
    error: float  # s, divider less reference at the last PFD reset
    flag: int  # lead or lag as driven at this edge
    bias_offset: float = 0.0  # Hz, the bias filter's mean ring offset up to the next edge
    registers: dict = field(default_factory=dict)  # further reads at the falling edge
    reference: int = 1  # 0 while the reference is stopped
    div_count: int = 0  # div_clk rises before this record's start

    @property
    def state(self):
        return (self.status >> 4) & 0x7

    @property
    def reference_lost(self):
        return bool(self.status & REFERENCE_LOST_BIT)

    @property
    def cal_fail(self):
        return bool(self.status & FAIL_BIT)

    @property
    def loss_of_lock(self):
        return bool(self.status & LOSS_BIT)

    @property
    def bad_write(self):
        return bool(self.status & BAD_WRITE_BIT)


def value(handle):
    level = handle.value
    if not level.is_resolvable:
        raise HarnessError(f"{handle._name} is {level}")
    return int(level)


@dataclass
class Bench:
    """Drives ref_clk, the analog model's div_clk, lead and lag, and the register bus, one reference cycle at a time."""
    dut: object
    params: analog.Parameters
    start_phase: float = 0.0
    period_ps: int = PERIOD_PS
    pump_in_hold: bool = False
    records: list = field(default_factory=list)
    writes: list = field(default_factory=list)  # (address, data) waiting for the next falling edge
    reads: set = field(default_factory=set)  # further registers to read every cycle
    shift_ps: int = 0  # added once to the next reference period
    reset_cycles: int = 0  # rst_n held low for this many more cycles
    reset_request: int = 0  # rst_n pulled low at the next falling edge for this many cycles
    release_time: float = math.nan
    now_ps: int = 0
    flag_level: dict = field(default_factory=lambda: {"lead": 0, "lag": 0})

    def __post_init__(self):
        self.model = analog.AnalogModel(self.params, self.start_phase, self.pump_in_hold)
        self.log = self.dut._log

    # DRIVERS

    async def begin(self, reset_cycles=4):
        """Holds rst_n low from time zero of this test for reset_cycles reference cycles, then releases it."""
        dut = self.dut
        for name, level in (("ref_clk", 0), ("rst_n", 0), ("div_clk", 0), ("lead", 0), ("lag", 0),
                            ("reg_addr", 0), ("reg_wdata", 0), ("reg_we", 0)):
            getattr(dut, name).value = level
        await Timer(1, unit="ps")
        self.now_ps = self.sim_ps()
        self.reset_cycles = reset_cycles

    def sim_ps(self):
        return int(round(simtime.get_sim_time("ps")))

    async def wait(self, until_ps):
        if until_ps > self.now_ps:
            await Timer(until_ps - self.now_ps, unit="ps")
            self.now_ps = until_ps

    def controls(self):
        dut = self.dut
        return analog.Controls(*(value(getattr(dut, name)) for name in
                                 ("band", "icode", "ndiv", "div_rst", "psel", "pre_vc", "pre_fil", "loop_en",
                                  "bias_byp", "irange")))

    async def cycle(self):
        """One reference period from a rising edge of ref_clk, with the bus served at the falling edge."""
        dut = self.dut
        start_ps = self.now_ps
        period = self.period_ps + self.shift_ps
        self.shift_ps = 0
        flag = self.flag_level["lead"] | self.flag_level["lag"]
        dut.ref_clk.value = 1
        await ReadOnly()
        controls = self.controls()
        lock = value(dut.lock)
        before = self.model.div_edges
        events = self.model.span(start_ps * PS, (start_ps + period) * PS, controls)
        record = Record(len(self.records), start_ps * PS, value(dut.rst_n), controls, lock, 0, 0, 0,
                        self.model.vc, self.model.error, flag, self.model.offset, div_count=before)
        self.records.append(record)

        fall_ps = start_ps + period // 2
        schedule = sorted([(int(round(time / PS)), name, level) for time, name, level in events] +
                          [(fall_ps, "bus", None)], key=lambda item: item[0])
        for at_ps, name, level in schedule:
            at_ps = max(at_ps, start_ps + 1)
            await self.wait(at_ps)
            if name == "bus":
                dut.ref_clk.value = 0
                await self.serve_bus(record)
            else:
                if name in self.flag_level:
                    self.flag_level[name] = level
                getattr(dut, name).value = level
        await self.wait(start_ps + period)
        return record

    async def stopped(self, length_ps, step_ps=STOPPED_STEP_PS):
        """The reference stopped for length_ps from where the next cycle would begin, ref_clk held low.

        The ring keeps running in the model, so div_clk keeps toggling. The
        controller's outputs can change at any div_clk edge, and the model
        takes them up at the start of each step. Writes wait for ref_clk.
        """
        dut = self.dut
        end_ps = self.now_ps + length_ps
        while self.now_ps < end_ps:
            start_ps = self.now_ps
            stop_ps = min(start_ps + step_ps, end_ps)
            await ReadOnly()
            controls = self.controls()
            lock = value(dut.lock)
            flag = self.flag_level["lead"] | self.flag_level["lag"]
            before = self.model.div_edges
            events = self.model.span(start_ps * PS, stop_ps * PS, controls, reference=False, next_edge=end_ps * PS)
            record = Record(len(self.records), start_ps * PS, value(dut.rst_n), controls, lock, 0, 0, 0,
                            self.model.vc, self.model.error, flag, self.model.offset, reference=0, div_count=before)
            self.records.append(record)
            await self.wait(self.now_ps + 1)
            await self.read_registers(record)
            for at_ps, name, level in sorted((int(round(time / PS)), name, level) for time, name, level in events):
                await self.wait(at_ps)
                if name in self.flag_level:
                    self.flag_level[name] = level
                getattr(dut, name).value = level
            await self.wait(stop_ps)

    async def read_registers(self, record):
        dut = self.dut
        found = {}
        for address in sorted({STATUS, SEARCH_COUNT, KV_COUNT} | self.reads):
            dut.reg_addr.value = address
            await self.wait(self.now_ps + 1)
            await ReadOnly()
            found[address] = value(dut.reg_rdata)
            await self.wait(self.now_ps + 1)
        record.status, record.search_count, record.kv_count = found[STATUS], found[SEARCH_COUNT], found[KV_COUNT]
        record.registers = found

    async def serve_bus(self, record):
        dut = self.dut
        dut.reg_we.value = 0
        await self.read_registers(record)

        # RESET
        if self.reset_request:
            dut.rst_n.value = 0
            self.reset_cycles, self.reset_request = self.reset_request, 0
        elif self.reset_cycles > 0:
            self.reset_cycles -= 1
            if self.reset_cycles == 0:
                dut.rst_n.value = 1
                self.release_time = self.now_ps * PS
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1

    # ACTIONS

    def write(self, address, data):
        self.writes.append((address, data))

    def reset(self, cycles):
        """rst_n low at the next falling edge of ref_clk, released at a falling edge cycles periods later."""
        self.reset_request = cycles

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """Runs until condition(record) holds, at most limit cycles; returns that record or None."""
        for _ in range(limit):
            record = await self.cycle()
            if condition(record):
                return record
        return None
