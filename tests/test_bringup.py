"""Bring-up library tests."""

import ctypes
import os
import queue
import re
import shutil
import subprocess
import threading

import pytest

from bringup import bringup as esy
from bringup.bringup import Bringup, BringupError, BuildError, build_library

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BRINGUP = os.path.join(REPO, "bringup")
HEADERS = ("ermdutysynth_regs.h", "ermdutysynth_bringup.h")

CALIBRATION_CYCLES = 300
LOCK_CYCLES = 200
QUAD_CYCLES = 125
MAX_POLLS = 40


class FakeLogic:
    """Register-level stand-in for the logic, timed in reference cycles.

    outcome is "done", "error" or "never" for each calibration. busy_delay
    raises busy that many cycles after a start, and hold_result keeps the
    previous result bits until the calibration ends. quad_ready rises
    QUAD_CYCLES after lock and quad_enable are both set, unless quad is False.
    """

    def __init__(self, outcome="done", lock=True, busy_delay=0, hold_result=False, quad=True):
        self.outcome = outcome
        self.lock = lock
        self.busy_delay = busy_delay
        self.hold_result = hold_result
        self.quad = quad

        self.ctrl = 0
        self.divide = esy.DIVIDE_RESET
        self.duty = 0
        self.band = 0
        self.pump = 0
        self.kvco = 0

        self.locked = False
        self.lock_lost = False
        self.cal_done = False
        self.cal_error = False
        self.busy = False
        self.bad_write = False
        self.quad_ready = False

        self.cycle = 0
        self.busy_at = None
        self.calibration_end = None
        self.lock_at = None
        self.quad_at = None
        self.quad_restarts = 0
        self.calibrations = 0
        self.locked_n = None
        self.accesses = []

    # timing

    def _advance(self, cycles):
        self.cycle += cycles
        if self.busy_at is not None and self.cycle >= self.busy_at:
            self.busy_at = None
            self._raise_busy()
        if self.calibration_end is not None and self.cycle >= self.calibration_end:
            self._finish_calibration()
        if self.lock_at is not None and self.cycle >= self.lock_at:
            self.lock_at = None
            self.locked = True
            self.locked_n = self.divide
        self._update_quadrature()
        if self.quad_at is not None and self.cycle >= self.quad_at:
            self.quad_at = None
            self.quad_ready = True

    def _update_quadrature(self, restart=False):
        quad_enable = esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE
        active = self.locked and self.ctrl & quad_enable == quad_enable
        if not active:
            self.quad_ready = False
            self.quad_at = None
        elif restart or (self.quad_at is None and not self.quad_ready):
            self.quad_restarts += 1
            self.quad_ready = False
            self.quad_at = self.cycle + QUAD_CYCLES if self.quad else None

    def _raise_busy(self):
        self.busy = True
        if not self.hold_result:
            self.cal_done = False
            self.cal_error = False

    def _start_calibration(self):
        self.calibrations += 1
        if self.locked:
            self.locked = False
            self.lock_lost = True
        self.lock_at = None
        self.ctrl |= esy.CTRL_CALIBRATE
        if self.busy_delay:
            self.busy_at = self.cycle + self.busy_delay
        else:
            self._raise_busy()
        self.calibration_end = (None if self.outcome == "never"
                                else self.cycle + CALIBRATION_CYCLES)

    def _finish_calibration(self):
        self.calibration_end = None
        self.busy = False
        self.ctrl &= ~esy.CTRL_CALIBRATE
        self.cal_error = self.outcome == "error"
        self.cal_done = not self.cal_error
        if self.cal_error:
            return
        self.band = 13
        self.pump = 3
        self.kvco = 0x123
        if self.lock:
            self.lock_at = self.cycle + LOCK_CYCLES

    # register port

    def status(self):
        bits = ((self.locked, esy.STATUS_LOCKED), (self.lock_lost, esy.STATUS_LOCK_LOST),
                (self.cal_done, esy.STATUS_CAL_DONE), (self.cal_error, esy.STATUS_CAL_ERROR),
                (self.busy, esy.STATUS_BUSY), (self.bad_write, esy.STATUS_BAD_WRITE),
                (self.quad_ready, esy.STATUS_QUAD_READY))
        return sum(mask for flag, mask in bits if flag)

    def read(self, address):
        self._advance(1)
        value = {
            esy.REG_CTRL: self.ctrl,
            esy.REG_DIVIDE: self.divide,
            esy.REG_DUTY: self.duty,
            esy.REG_STATUS: self.status(),
            esy.REG_BAND: self.band,
            esy.REG_PUMP: self.pump,
            esy.REG_KVCO_LO: self.kvco & 0xFF,
            esy.REG_KVCO_HI: self.kvco >> 8,
        }[address]
        self.accesses.append(("read", address, value))
        return value

    def write(self, address, data):
        self._advance(1)
        self.accesses.append(("write", address, data))
        if address == esy.REG_CTRL:
            enabled = bool(data & esy.CTRL_ENABLE)
            running = bool(self.ctrl & esy.CTRL_CALIBRATE)
            correction = (data ^ self.ctrl) & esy.CTRL_DCC_ENABLE
            self.ctrl = (data & 0x1F) & ~esy.CTRL_CALIBRATE
            if running:
                self.ctrl |= esy.CTRL_CALIBRATE
            if enabled and data & esy.CTRL_CALIBRATE:
                self._start_calibration()
            self._update_quadrature(restart=bool(correction))
        elif address == esy.REG_DIVIDE:
            if not esy.N_MIN <= data <= esy.N_MAX:
                self.bad_write = True
                return
            changed = data != self.divide
            self.divide = data
            if changed and self.ctrl & esy.CTRL_ENABLE:
                self._start_calibration()
            self._update_quadrature(restart=True)
        elif address == esy.REG_DUTY:
            code = data - 256 if data & 0x80 else data
            if not esy.DUTY_MIN <= code <= esy.DUTY_MAX:
                self.bad_write = True
                return
            self.duty = data
            self._update_quadrature(restart=True)
        elif address == esy.REG_STATUS:
            if data & esy.STATUS_LOCK_LOST:
                self.lock_lost = False
            if data & esy.STATUS_BAD_WRITE:
                self.bad_write = False
        elif address == esy.REG_BAND:
            self.band = data & esy.BAND_MASK
        elif address == esy.REG_PUMP:
            self.pump = data & esy.PUMP_MASK

    def wait(self, cycles):
        self.accesses.append(("wait", cycles))
        self._advance(cycles)

    # record views

    def writes(self):
        return [(access[1], access[2]) for access in self.accesses if access[0] == "write"]

    def status_reads(self):
        return [access[2] for access in self.accesses
                if access[0] == "read" and access[1] == esy.REG_STATUS]

    def waits(self):
        return [access[1] for access in self.accesses if access[0] == "wait"]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return build_library(tmp_path_factory.mktemp("bringup") / "libermdutysynth_bringup.so")


def attach(library, fake):
    return Bringup(library, fake.read, fake.write, fake.wait)


def started(library, n=18, **options):
    fake = FakeLogic(**options)
    device = attach(library, fake)
    device.start(n, MAX_POLLS)
    fake.accesses.clear()
    return fake, device


def copy_sources(folder):
    for name in ("ermdutysynth_bringup.cpp",) + HEADERS:
        shutil.copy(os.path.join(BRINGUP, name), folder / name)
    return folder / "ermdutysynth_bringup.cpp"


# start

@pytest.mark.parametrize("n", [12, 18, 24])
def test_start_selects_n_enables_and_locks(library, n):
    fake = FakeLogic()
    attach(library, fake).start(n, MAX_POLLS)

    assert fake.writes() == [(esy.REG_DIVIDE, n),
                             (esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)]
    assert fake.calibrations == 1
    assert fake.locked and fake.locked_n == n
    assert fake.ctrl == esy.CTRL_ENABLE
    assert set(fake.waits()) == {esy.POLL_CYCLES}
    assert fake.accesses[-1] == ("read", esy.REG_STATUS, esy.STATUS_LOCKED | esy.STATUS_CAL_DONE)


def test_select_n_writes_divide_only(library):
    fake = FakeLogic()
    attach(library, fake).select_n(15)
    assert fake.accesses == [("write", esy.REG_DIVIDE, 15)]
    assert fake.divide == 15


# refused arguments

# 280 has the low byte 24, which a check after truncation would accept
@pytest.mark.parametrize("n", [11, 25, 31, 280, -2 ** 40])
@pytest.mark.parametrize("call", ["select_n", "start", "relock"])
def test_bad_n_is_refused_without_access(library, call, n):
    fake = FakeLogic()
    device = attach(library, fake)
    arguments = (n,) if call == "select_n" else (n, MAX_POLLS)

    with pytest.raises(BringupError) as caught:
        getattr(device, call)(*arguments)

    assert caught.value.code == esy.ERR_BAD_N
    assert caught.value.text == "N must be 12 to 24"
    assert fake.accesses == []


# 249 has the low byte 0xF9 (-7)
@pytest.mark.parametrize("code", [16, -16, 249, 2 ** 40])
def test_bad_duty_is_refused_without_access(library, code):
    fake = FakeLogic()
    with pytest.raises(BringupError) as caught:
        attach(library, fake).set_duty(code)

    assert caught.value.code == esy.ERR_BAD_DUTY
    assert fake.accesses == []
    assert fake.duty == 0


@pytest.mark.parametrize("call, arguments", [("start", (18, 0)), ("wait_lock", (0,)),
                                             ("relock", (18, -1))])
def test_poll_limit_below_one_is_refused(library, call, arguments):
    fake = FakeLogic()
    with pytest.raises(BringupError) as caught:
        getattr(attach(library, fake), call)(*arguments)

    assert caught.value.code == esy.ERR_BAD_ARGUMENT
    assert fake.accesses == []


# calibration failures

def test_calibration_error_is_reported(library):
    fake = FakeLogic(outcome="error")
    with pytest.raises(BringupError) as caught:
        attach(library, fake).start(20, MAX_POLLS)

    assert caught.value.code == esy.ERR_CAL
    assert "no band holds the requested N" in caught.value.text
    assert fake.writes() == [(esy.REG_DIVIDE, 20),
                             (esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)]
    assert fake.accesses[-1] == ("read", esy.REG_STATUS, esy.STATUS_CAL_ERROR)
    assert not fake.locked


def test_calibration_time_out_after_max_polls(library):
    fake = FakeLogic(outcome="never")
    with pytest.raises(BringupError) as caught:
        attach(library, fake).start(18, MAX_POLLS)

    assert caught.value.code == esy.ERR_CAL_TIMEOUT
    assert fake.writes() == [(esy.REG_DIVIDE, 18),
                             (esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)]
    assert fake.status_reads() == [esy.STATUS_BUSY] * MAX_POLLS
    assert fake.waits() == [esy.POLL_CYCLES] * MAX_POLLS


# lock

def test_lock_time_out_after_exactly_max_polls(library):
    fake = FakeLogic(lock=False)
    fake.ctrl = esy.CTRL_ENABLE
    fake.cal_done = True
    with pytest.raises(BringupError) as caught:
        attach(library, fake).wait_lock(7)

    assert caught.value.code == esy.ERR_LOCK_TIMEOUT
    assert caught.value.text == "lock not reached within the poll limit"
    assert fake.writes() == []
    assert fake.status_reads() == [esy.STATUS_CAL_DONE] * 7
    assert fake.waits() == [esy.POLL_CYCLES] * 7


def test_start_without_lock_polls_lock_exactly_max_polls(library):
    fake = FakeLogic(lock=False)
    with pytest.raises(BringupError) as caught:
        attach(library, fake).start(24, MAX_POLLS)

    assert caught.value.code == esy.ERR_LOCK_TIMEOUT
    assert fake.writes() == [(esy.REG_DIVIDE, 24),
                             (esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)]
    reads = fake.status_reads()
    first_done = reads.index(esy.STATUS_CAL_DONE)
    assert len(reads) - first_done - 1 == MAX_POLLS


def test_wait_lock_returns_at_first_locked_read(library):
    fake, device = started(library)
    device.wait_lock(MAX_POLLS)
    assert fake.accesses == [("wait", esy.POLL_CYCLES),
                             ("read", esy.REG_STATUS, esy.STATUS_LOCKED | esy.STATUS_CAL_DONE)]


# relock

def test_relock_writes_new_n_and_clears_lock_lost(library):
    fake, device = started(library, n=18)
    device.relock(24, MAX_POLLS)

    assert fake.writes() == [(esy.REG_DIVIDE, 24), (esy.REG_STATUS, esy.STATUS_LOCK_LOST)]
    assert any(value & esy.STATUS_LOCK_LOST for value in fake.status_reads())
    assert fake.calibrations == 2
    assert fake.locked and fake.locked_n == 24
    assert not fake.lock_lost
    assert fake.status() == esy.STATUS_LOCKED | esy.STATUS_CAL_DONE


def test_relock_ignores_result_bits_of_previous_calibration(library):
    fake, device = started(library, n=18, busy_delay=4)
    device.relock(12, MAX_POLLS)

    assert fake.writes() == [(esy.REG_DIVIDE, 12), (esy.REG_STATUS, esy.STATUS_LOCK_LOST)]
    assert fake.locked_n == 12
    assert fake.status_reads()[0] == esy.STATUS_BUSY | esy.STATUS_LOCK_LOST


def test_relock_waits_out_busy_with_held_result_bits(library):
    fake, device = started(library, n=18, hold_result=True)
    fake.outcome = "error"
    with pytest.raises(BringupError) as caught:
        device.relock(16, MAX_POLLS)

    assert caught.value.code == esy.ERR_CAL
    assert fake.writes() == [(esy.REG_DIVIDE, 16)]
    assert fake.status_reads()[0] == esy.STATUS_BUSY | esy.STATUS_CAL_DONE | esy.STATUS_LOCK_LOST
    assert fake.status_reads()[-1] == esy.STATUS_CAL_ERROR | esy.STATUS_LOCK_LOST


def test_relock_without_lock_keeps_lock_lost(library):
    fake, device = started(library, n=18)
    fake.lock = False
    with pytest.raises(BringupError) as caught:
        device.relock(21, MAX_POLLS)

    assert caught.value.code == esy.ERR_LOCK_TIMEOUT
    assert fake.writes() == [(esy.REG_DIVIDE, 21)]
    assert fake.lock_lost


def test_relock_reports_calibration_error(library):
    fake, device = started(library, n=18)
    fake.outcome = "error"
    with pytest.raises(BringupError) as caught:
        device.relock(23, MAX_POLLS)

    assert caught.value.code == esy.ERR_CAL
    assert fake.writes() == [(esy.REG_DIVIDE, 23)]


# correction and duty

def test_enable_correction_sets_dcc_enable(library):
    fake, device = started(library)
    device.enable_correction()
    assert fake.writes() == [(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_DCC_ENABLE)]


def test_enable_correction_keeps_manual(library):
    fake = FakeLogic()
    fake.ctrl = esy.CTRL_ENABLE | esy.CTRL_MANUAL
    attach(library, fake).enable_correction()
    assert fake.writes() == [(esy.REG_CTRL,
                              esy.CTRL_ENABLE | esy.CTRL_MANUAL | esy.CTRL_DCC_ENABLE)]


def test_enable_correction_during_calibration_starts_no_other(library):
    fake = FakeLogic()
    fake.write(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)
    fake.accesses.clear()
    attach(library, fake).enable_correction()

    assert fake.accesses[0] == ("read", esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)
    assert fake.writes() == [(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_DCC_ENABLE)]
    assert fake.calibrations == 1


@pytest.mark.parametrize("code, byte", [(-7, 0xF9), (-15, 0xF1), (0, 0x00), (7, 0x07),
                                        (15, 0x0F)])
def test_set_duty_writes_twos_complement(library, code, byte):
    fake = FakeLogic()
    attach(library, fake).set_duty(code)
    assert fake.accesses == [("write", esy.REG_DUTY, byte)]
    assert fake.duty == byte
    assert not fake.bad_write


def test_enable_correction_keeps_quad_enable(library):
    fake, device = started(library)
    fake.ctrl = esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE
    device.enable_correction()
    assert fake.writes() == [(esy.REG_CTRL,
                              esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE | esy.CTRL_DCC_ENABLE)]


# quadrature

QUAD_ON = esy.STATUS_LOCKED | esy.STATUS_CAL_DONE | esy.STATUS_QUAD_READY


def test_enable_quadrature_sets_the_bit_and_waits_for_ready(library):
    fake, device = started(library)
    device.enable_quadrature(MAX_POLLS)

    assert fake.accesses[:3] == [("read", esy.REG_STATUS, esy.STATUS_LOCKED | esy.STATUS_CAL_DONE),
                                 ("read", esy.REG_CTRL, esy.CTRL_ENABLE),
                                 ("write", esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE)]
    assert fake.writes() == [(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE)]
    assert set(fake.waits()) == {esy.POLL_CYCLES}
    reads = fake.status_reads()
    assert reads[-1] == QUAD_ON
    assert reads[1:-1] == [esy.STATUS_LOCKED | esy.STATUS_CAL_DONE] * (len(reads) - 2)
    assert len(reads) - 1 == -(-QUAD_CYCLES // (esy.POLL_CYCLES + 1))


@pytest.mark.parametrize("others", [esy.CTRL_DCC_ENABLE, esy.CTRL_MANUAL,
                                    esy.CTRL_DCC_ENABLE | esy.CTRL_MANUAL])
def test_enable_quadrature_keeps_the_other_bits(library, others):
    fake, device = started(library)
    fake.ctrl |= others
    device.enable_quadrature(MAX_POLLS)
    assert fake.writes() == [(esy.REG_CTRL, esy.CTRL_ENABLE | others | esy.CTRL_QUAD_ENABLE)]
    assert fake.status() & esy.STATUS_QUAD_READY


def test_enable_quadrature_drops_calibrate_read_back(library):
    fake, device = started(library)
    fake.ctrl |= esy.CTRL_CALIBRATE
    device.enable_quadrature(MAX_POLLS)

    assert fake.accesses[1] == ("read", esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)
    assert fake.writes() == [(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE)]
    assert fake.calibrations == 1


@pytest.mark.parametrize("outcome, lock, code", [("error", True, esy.ERR_CAL),
                                                 ("done", False, esy.ERR_NOT_LOCKED),
                                                 ("never", True, esy.ERR_NOT_LOCKED)])
def test_enable_quadrature_refuses_an_unlocked_loop(library, outcome, lock, code):
    fake = FakeLogic(outcome=outcome, lock=lock)
    fake.write(esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)
    fake.wait(CALIBRATION_CYCLES + LOCK_CYCLES)
    fake.accesses.clear()
    with pytest.raises(BringupError) as caught:
        attach(library, fake).enable_quadrature(MAX_POLLS)

    assert caught.value.code == code
    assert fake.writes() == []
    assert not fake.ctrl & esy.CTRL_QUAD_ENABLE


def test_enable_quadrature_time_out_after_exactly_max_polls(library):
    fake, device = started(library, quad=False)
    with pytest.raises(BringupError) as caught:
        device.enable_quadrature(5)

    assert caught.value.code == esy.ERR_QUAD_TIMEOUT
    assert caught.value.text == "quadrature output not ready within the poll limit"
    assert fake.status_reads()[1:] == [esy.STATUS_LOCKED | esy.STATUS_CAL_DONE] * 5
    assert fake.waits() == [esy.POLL_CYCLES] * 5
    assert fake.ctrl & esy.CTRL_QUAD_ENABLE


def test_enable_quadrature_reports_a_lock_lost_while_waiting(library):
    fake, device = started(library, quad=False)
    original = fake.wait

    def wait_and_lose(cycles):
        original(cycles)
        if len(fake.waits()) == 2:
            fake.locked = False
            fake.lock_lost = True

    device = Bringup(library, fake.read, fake.write, wait_and_lose)
    with pytest.raises(BringupError) as caught:
        device.enable_quadrature(MAX_POLLS)

    assert caught.value.code == esy.ERR_NOT_LOCKED
    assert len(fake.waits()) == 2


def test_enable_quadrature_bad_poll_limit(library):
    fake, device = started(library)
    with pytest.raises(BringupError) as caught:
        device.enable_quadrature(0)
    assert caught.value.code == esy.ERR_BAD_ARGUMENT
    assert fake.accesses == []


@pytest.mark.parametrize("ctrl", [esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE,
                                  esy.CTRL_ENABLE | esy.CTRL_DCC_ENABLE | esy.CTRL_QUAD_ENABLE,
                                  esy.CTRL_ENABLE | esy.CTRL_CALIBRATE | esy.CTRL_MANUAL
                                  | esy.CTRL_QUAD_ENABLE])
def test_disable_quadrature_clears_the_bit_alone(library, ctrl):
    fake = FakeLogic()
    fake.ctrl = ctrl
    attach(library, fake).disable_quadrature()
    kept = ctrl & ~(esy.CTRL_QUAD_ENABLE | esy.CTRL_CALIBRATE)
    assert fake.accesses == [("read", esy.REG_CTRL, ctrl), ("write", esy.REG_CTRL, kept)]
    assert fake.calibrations == 0


def test_relock_waits_for_quadrature_again(library):
    fake, device = started(library, n=18)
    device.enable_quadrature(MAX_POLLS)
    fake.accesses.clear()
    restarts = fake.quad_restarts
    device.relock(24, MAX_POLLS)

    assert fake.writes() == [(esy.REG_DIVIDE, 24), (esy.REG_STATUS, esy.STATUS_LOCK_LOST)]
    assert ("read", esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_QUAD_ENABLE) in fake.accesses
    assert fake.quad_restarts > restarts
    assert fake.status_reads()[-1] == QUAD_ON
    assert fake.locked_n == 24


def test_relock_without_quadrature_does_not_wait_for_it(library):
    fake, device = started(library, n=18, quad=False)
    device.relock(20, MAX_POLLS)
    assert fake.accesses[-1] == ("read", esy.REG_CTRL, esy.CTRL_ENABLE)
    assert fake.status_reads()[-1] == esy.STATUS_LOCKED | esy.STATUS_CAL_DONE | esy.STATUS_LOCK_LOST


def test_relock_reports_quadrature_time_out(library):
    fake, device = started(library, n=18)
    device.enable_quadrature(MAX_POLLS)
    fake.quad = False
    fake.accesses.clear()
    with pytest.raises(BringupError) as caught:
        device.relock(12, MAX_POLLS)

    assert caught.value.code == esy.ERR_QUAD_TIMEOUT
    assert fake.locked_n == 12 and not fake.lock_lost
    cleared = fake.accesses.index(("write", esy.REG_STATUS, esy.STATUS_LOCK_LOST))
    assert fake.waits()[-MAX_POLLS:] == [esy.POLL_CYCLES] * MAX_POLLS
    assert len([access for access in fake.accesses[cleared:] if access[0] == "wait"]) == MAX_POLLS


# error text

def test_error_text_for_every_code(library):
    device = attach(library, FakeLogic())
    codes = [esy.OK, esy.ERR_BAD_N, esy.ERR_BAD_DUTY, esy.ERR_CAL, esy.ERR_CAL_TIMEOUT,
             esy.ERR_LOCK_TIMEOUT, esy.ERR_BAD_ARGUMENT, esy.ERR_QUAD_TIMEOUT, esy.ERR_NOT_LOCKED]
    texts = [device.error_text(code) for code in codes]

    assert len(set(texts)) == len(codes)
    assert device.error_text(esy.ERR_BAD_DUTY) == "duty code must be -15 to +15"
    assert device.error_text(-99) == "unknown error code"
    assert "unknown" not in " ".join(texts)
    assert str(BringupError(esy.ERR_BAD_N, texts[1])) == "N must be 12 to 24 (code -1)"


# callbacks

def test_callback_exception_is_raised_and_bus_goes_quiet(library):
    fake = FakeLogic()
    failure = RuntimeError("bus stopped")
    pending = [failure]

    def failing_read(address):
        if pending and len(fake.status_reads()) == 3:
            raise pending.pop()
        return fake.read(address)

    device = Bringup(library, failing_read, fake.write, fake.wait)
    with pytest.raises(RuntimeError) as caught:
        device.start(18, MAX_POLLS)

    assert caught.value is failure
    assert len(fake.status_reads()) == 3
    assert fake.accesses[-1] == ("wait", esy.POLL_CYCLES)

    # check that the next call on the same object runs normally
    device.wait_lock(MAX_POLLS)
    assert fake.locked and fake.locked_n == 18


def test_read_of_more_than_a_byte_is_an_error(library):
    fake = FakeLogic()
    device = Bringup(library, lambda address: 0x100, fake.write, fake.wait)
    with pytest.raises(ValueError, match="not a byte"):
        device.wait_lock(MAX_POLLS)
    assert fake.waits() == [esy.POLL_CYCLES]


def test_call_from_a_worker_thread_served_by_the_main_thread(library):
    fake = FakeLogic()
    requests = queue.Queue()
    outcome = []

    # Hand every access to the main thread and block until it is served, as
    # a bridged testbench thread does.
    def served(method):
        def call(*arguments):
            answer = queue.Queue(maxsize=1)
            requests.put((method, arguments, answer))
            return answer.get()
        return call

    def worker():
        device = Bringup(library, served(fake.read), served(fake.write), served(fake.wait))
        try:
            device.start(18, MAX_POLLS)
            outcome.append("locked")
        except BringupError as error:
            outcome.append(error)
        requests.put(None)

    thread = threading.Thread(target=worker)
    thread.start()
    for _ in range(10_000):
        request = requests.get(timeout=60)
        if request is None:
            break
        method, arguments, answer = request
        answer.put(method(*arguments))
    thread.join(timeout=60)

    assert not thread.is_alive()
    assert outcome == ["locked"]
    assert fake.writes() == [(esy.REG_DIVIDE, 18),
                             (esy.REG_CTRL, esy.CTRL_ENABLE | esy.CTRL_CALIBRATE)]


def test_null_bus_and_context_at_the_c_interface(library):
    functions = ctypes.CDLL(str(library))
    functions.esy_start.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]
    assert functions.esy_start(None, 18, MAX_POLLS) == esy.ERR_BAD_ARGUMENT

    contexts = []
    fake = FakeLogic()

    def read(context, address):
        contexts.append(context)
        return fake.read(address)

    def write(context, address, data):
        contexts.append(context)
        fake.write(address, data)

    def wait(context, cycles):
        contexts.append(context)
        fake.wait(cycles)

    callbacks = (esy.READ_CALLBACK(read), esy.WRITE_CALLBACK(write), esy.WAIT_CALLBACK(wait))
    functions.esy_start.argtypes = [ctypes.POINTER(esy.Bus), ctypes.c_int, ctypes.c_int]

    # reject a bus with a null callback before any access
    partial = esy.Bus(esy.READ_CALLBACK(), callbacks[1], callbacks[2], 0x5A5A)
    assert functions.esy_start(ctypes.byref(partial), 18, MAX_POLLS) == esy.ERR_BAD_ARGUMENT
    assert contexts == []

    # pass the context pointer through unchanged
    bus = esy.Bus(*callbacks, 0x5A5A)
    assert functions.esy_start(ctypes.byref(bus), 18, MAX_POLLS) == esy.OK
    assert contexts and set(contexts) == {0x5A5A}


# headers and build

def test_headers_compile_as_c_and_match_binding(tmp_path):
    names = []
    for header in HEADERS:
        with open(os.path.join(BRINGUP, header)) as source:
            for line in source:
                match = re.match(r"#define\s+(ESY_\w+)\s+\S", line)
                if match and match.group(1) != "ESY_NOEXCEPT":
                    names.append(match.group(1))
    assert len(names) > 30

    prints = "\n".join(f'    printf("{name} %lld\\n", (long long)({name}));' for name in names)
    program = tmp_path / "constants.c"
    program.write_text('#include <stdio.h>\n#include "ermdutysynth_bringup.h"\n'
                       f"int main(void)\n{{\n{prints}\n    return 0;\n}}\n")
    binary = tmp_path / "constants"
    subprocess.run(["gcc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror",
                    "-I", BRINGUP, "-o", str(binary), str(program)], check=True)
    output = subprocess.run([str(binary)], capture_output=True, text=True, check=True).stdout

    for line in output.splitlines():
        name, value = line.split()
        assert getattr(esy, name[len("ESY_"):]) == int(value), name


def test_compile_command_matches_make_target():
    command = esy.compile_command("build/bringup/libermdutysynth_bringup.so",
                                  "bringup/ermdutysynth_bringup.cpp")
    assert " ".join(command) == (
        "g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared "
        "-o build/bringup/libermdutysynth_bringup.so bringup/ermdutysynth_bringup.cpp")


def test_build_skips_current_library_and_rebuilds_after_header_change(tmp_path, capsys):
    source = copy_sources(tmp_path)
    output = tmp_path / "out" / "libermdutysynth_bringup.so"

    build_library(output, source)
    assert "building" in capsys.readouterr().err
    built = os.stat(output).st_mtime_ns

    build_library(output, source)
    assert "building" not in capsys.readouterr().err
    assert os.stat(output).st_mtime_ns == built

    later = built + 2_000_000_000
    os.utime(tmp_path / "ermdutysynth_regs.h", ns=(later, later))
    build_library(output, source)
    assert "building" in capsys.readouterr().err
    assert os.stat(output).st_mtime_ns != built
    assert os.listdir(output.parent) == [output.name]


def test_build_failure_raises_and_leaves_no_library(tmp_path):
    source = copy_sources(tmp_path)
    with open(source, "a") as stream:
        stream.write("int unused_variable_trips_werror() { int x; return 0; }\n")
    output = tmp_path / "out" / "libermdutysynth_bringup.so"

    with pytest.raises(BuildError, match="g\\+\\+ failed"):
        build_library(output, source)
    assert os.listdir(output.parent) == []


def test_build_without_compiler_raises(tmp_path):
    source = copy_sources(tmp_path)
    with pytest.raises(BuildError, match="not found"):
        build_library(tmp_path / "lib.so", source, compiler=str(tmp_path / "no-compiler"))
    assert not (tmp_path / "lib.so").exists()
