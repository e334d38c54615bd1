"""Behavioural model of the demodulator: interpolator, detector, loop and bit timing.

Each block is one function of figures taken from block simulations at the same corner. The
detector's noise is an estimate: ngspice has no periodic noise analysis, so the limiter's noise
comes from .noise at its operating point and is taken as a phase jitter at the zero crossing.
"""

import math
import random
from dataclasses import dataclass

import numpy as np

from seizecarrier import sweep

CODES = 64
EDGE_LEAD = 16
UNITS = 16
CARRIER_HZ = 1.4e9
PERIOD_S = 1 / CARRIER_HZ
HARMONICS = range(6)
# the bit clock runs at 4/9 of the carrier and the controller at 1/8
CARRIER_PER_BIT = 9 / 4
CARRIER_PER_CONTROLLER = 8
FLIP_S = 100e-12


# controller

def decode(code: int) -> tuple[int, int, int]:
    """sign_i, sign_q and the unit word of one interpolator at a code, as the controller drives it."""
    quadrant, step = divmod(code % CODES, UNITS)
    q_units = UNITS - step if quadrant & 1 else step
    units = (1 << q_units) - 1
    return (quadrant >> 1) ^ (quadrant & 1), quadrant >> 1, units & 0xFFFF


@dataclass
class Outputs:
    code: int
    data: tuple[int, int, int]
    edge: tuple[int, int, int]


@dataclass
class Controller:
    """The controller's registers, None until reset has loaded them."""
    late_meta: int | None = None
    late_sync: int | None = None
    history: tuple[int | None, int | None] = (None, None)
    code: int | None = None
    data: tuple | None = None
    edge: tuple | None = None

    def step_down(self) -> bool:
        votes = (self.late_sync, self.history[0], self.history[1])
        return sum(1 for vote in votes if vote) >= 2

    def clock(self, reset_n: int, late: int, preset_load: int = 0, preset_code: int = 0) -> Outputs:
        """One rising clock edge."""
        if not reset_n:
            self.late_meta, self.late_sync, self.history = 0, 0, (0, 0)
            following = preset_code % CODES
        else:
            if self.code is None:
                raise ValueError("the controller is clocked out of reset before any reset")
            if preset_load:
                following = preset_code % CODES
            else:
                following = (self.code + (-1 if self.step_down() else 1)) % CODES
            self.history = (self.late_sync, self.history[0])
            self.late_sync, self.late_meta = self.late_meta, int(late)
        self.code = following
        self.data = decode(following)
        self.edge = decode(following - EDGE_LEAD)
        return self.outputs()

    def outputs(self) -> Outputs:
        return Outputs(self.code, self.data, self.edge)


# loop

def wrap(angle: float) -> float:
    """An angle in degrees folded into [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


@dataclass
class Cycle:
    late: int
    outputs: Outputs


def loop(phases, crossing_deg: float, cycles: int, start_code: int, jitter_deg: float = 0.0,
         seed: int = 1, controller: Controller | None = None) -> list[Cycle]:
    """The closed loop, one controller clock a step, from a reset that loads start_code.

    phases[c] is the phase of the data clock at code c in degrees of carrier; the edge clock
    runs one quadrant ahead. The late input read at a clock edge reflects the code loaded at
    the edge before it, because the interpolator and detector settle within one controller
    period. Late means the edge clock falls after the carrier's crossing.
    """
    if len(phases) != CODES:
        raise ValueError(f"{len(phases)} phases, not {CODES}")
    generator = random.Random(seed)
    controller = controller or Controller()
    controller.clock(0, 0, 0, start_code)
    record = []
    for _ in range(cycles):
        edge_phase = phases[(controller.code - EDGE_LEAD) % CODES]
        error = wrap(edge_phase - crossing_deg) + generator.gauss(0.0, jitter_deg)
        late = int(error > 0)
        record.append(Cycle(late, controller.clock(1, late)))
    return record


# interpolator

def quadrant_state(code: int) -> tuple[int, int, int]:
    """Units on the q side, sign_i and sign_q at a code."""
    sign_i, sign_q, units = decode(code)
    return bin(units).count("1"), sign_i, sign_q


def unit_currents(summing_by_q_units) -> np.ndarray:
    """Each unit's current, mean 1, from the summing voltage with the first n units on the q side.

    With the q clocks at rest only units on the i side move the summing nodes, so each unit's
    current is the step that it makes when it leaves the i side.
    """
    voltages = np.asarray(summing_by_q_units, dtype=float)
    if voltages.shape != (UNITS + 1,):
        raise ValueError(f"{voltages.size} summing voltages, not {UNITS + 1}")
    currents = -np.diff(voltages)
    if np.any(currents <= 0):
        raise ValueError("a unit adds no current to the side that it leaves")
    return currents / currents.mean()


def phasors(times, values, end: float) -> np.ndarray:
    """Harmonics 0 to 5 of the carrier over the last period before `end` (peak amplitudes)."""
    times = np.asarray(times, dtype=float)
    if times[0] > end - PERIOD_S or times[-1] < end:
        raise ValueError("the record does not hold the last carrier period")
    grid = np.linspace(end - PERIOD_S, end, 1000, endpoint=False)
    samples = np.interp(grid, times, np.asarray(values, dtype=float))
    return np.array([(1 if k == 0 else 2) * np.mean(samples * np.exp(-2j * np.pi * k * CARRIER_HZ * grid))
                     for k in HARMONICS])


def crossing(harmonics, level: float = 0.0) -> tuple[float, float]:
    """Phase in degrees of the rising crossing of a waveform given by its harmonics, and its
    slope there in volts a degree."""
    angle = np.linspace(0.0, 2 * np.pi, 7200, endpoint=False)
    wave = sum(np.real(value * np.exp(1j * k * angle)) for k, value in zip(HARMONICS, harmonics)) - level
    wave = np.append(wave, wave[0])
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    if rising.size != 1:
        raise ValueError(f"{rising.size} rising crossings in a period, not one")
    index = rising[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    step_deg = 360.0 / angle.size
    return (index + fraction) * step_deg, (wave[index + 1] - wave[index]) / step_deg


@dataclass
class DriveRun:
    """One short transient at a code: harmonics of the i and q gate drives and of the summing
    node, referred to the clock, and the output's rising crossing after the summing node's."""
    code: int
    gate_i: np.ndarray
    gate_q: np.ndarray
    summing: np.ndarray
    output_delay_deg: float


@dataclass
class Interpolator:
    currents: np.ndarray
    runs: dict


def single_side_codes() -> dict:
    """The code at which one side carries every unit, for each side and sign."""
    return {("i", 0): 0, ("q", 0): 16, ("i", 1): 32, ("q", 1): 48}


def gate_drive(interpolator: Interpolator, side: str, code: int) -> complex:
    """Fundamental of a side's gate drive, sign removed, at a code; the gates' load moves with the
    units on each side, so it is taken between the quadrant's first and middle codes."""
    quadrant, step = divmod(code, UNITS)
    def measured(at):
        _, sign_i, sign_q = quadrant_state(at)
        run = interpolator.runs[at]
        value = run.gate_i[1] if side == "i" else run.gate_q[1]
        return value * (-1) ** (sign_i if side == "i" else sign_q)
    first, middle = measured(UNITS * quadrant), measured(UNITS * quadrant + UNITS // 2)
    return first + (middle - first) * step / (UNITS // 2)


def summing_node(interpolator: Interpolator, code: int) -> np.ndarray:
    """Harmonics at the summing node: each side's response with all units on it, scaled by the
    share of current on that side and turned by its gate drive's drift with the gates' load."""
    q_units, sign_i, sign_q = quadrant_state(code)
    shares = np.concatenate(([0.0], np.cumsum(interpolator.currents))) / interpolator.currents.sum()
    share = {"i": 1.0 - shares[q_units], "q": shares[q_units]}
    sign = {"i": sign_i, "q": sign_q}
    total = np.zeros(len(HARMONICS), dtype=complex)
    for side in ("i", "q"):
        reference = single_side_codes()[(side, sign[side])]
        drift = gate_drive(interpolator, side, code) / gate_drive(interpolator, side, reference)
        turn = np.array([drift ** k if k else 1.0 for k in HARMONICS])
        total += share[side] * interpolator.runs[reference].summing * turn
    return total


def output_stage(interpolator: Interpolator) -> tuple[float, float]:
    """Delay of the gain and output stages against the summing node's slope: delay = a + b/slope,
    fitted over the drive runs, because a limiting stage crosses later on a slower input."""
    slopes, delays = [], []
    for run in interpolator.runs.values():
        slopes.append(crossing(run.summing)[1])
        delays.append(run.output_delay_deg)
    b, a = np.polyfit(1.0 / np.array(slopes), np.array(delays), 1)
    return a, b


def interpolator_phases(interpolator: Interpolator) -> list[float]:
    """Output phase at each of the 64 codes, degrees."""
    a, b = output_stage(interpolator)
    phases = []
    for code in range(CODES):
        phase, slope = crossing(summing_node(interpolator, code))
        phases.append((phase + a + b / slope) % 360.0)
    return phases


def inl_agreement(model_phases, measured_phases) -> float:
    """Largest difference of the two INL curves over the codes."""
    return float(np.max(np.abs(np.subtract(sweep.inl(model_phases), sweep.inl(measured_phases)))))


# detector

def crossing_jitter_deg(input_noise_v: float, input_vpp: float) -> float:
    """Phase jitter at the carrier's zero crossing: noise over the slope, which is the peak
    amplitude in volts a radian."""
    return math.degrees(input_noise_v / (input_vpp / 2))


def duty_three_sigma_deg(duty_errors_deg) -> float:
    """3 sigma of the duty-cycle error from runs that print its magnitude: the rms of the
    magnitudes is the sigma of a centred error."""
    values = np.asarray(duty_errors_deg, dtype=float)
    if values.size < 2:
        raise ValueError("fewer than two mismatch runs")
    return 3.0 * math.sqrt(float(np.mean(values ** 2)))


# loop and bit timing

@dataclass
class Detector:
    """Jitter of the crossing (rms) and the duty-cycle error placed against the data sample."""
    jitter_deg: float
    duty_deg: float


def bit_errors(phases, detector: Detector, crossing_deg: float, bits: int, seed: int,
               settle_cycles: int = 200) -> int:
    """Errors over `bits` bits after the loop has settled from code 0.

    Each bit is the half-rate data sample nearest its centre. A sample is wrong when it falls
    outside the carrier's half period that carries the bit (after jitter, with the falling
    crossing moved by the duty-cycle error), or within half a phase flip of a bit edge.
    """
    generator = random.Random(seed)
    controller = Controller()
    controller.clock(0, 0, 0, 0)
    bit_period = CARRIER_PER_BIT * PERIOD_S
    controller_period = CARRIER_PER_CONTROLLER * PERIOD_S
    errors, counted, bit = 0, 0, 0
    cycle = 0
    while counted < bits:
        code = controller.code
        edge_error = wrap(phases[(code - EDGE_LEAD) % CODES] - crossing_deg)
        late = int(edge_error + generator.gauss(0.0, detector.jitter_deg) > 0)
        sample_deg = wrap(phases[code] - crossing_deg) % 360.0
        start = cycle * controller_period
        end = start + controller_period
        if cycle >= settle_cycles:
            # bits whose nearest sample falls in this controller cycle
            while True:
                centre = (bit + 0.5) * bit_period
                carrier_cycle = round(centre / PERIOD_S - sample_deg / 360.0)
                instant = (carrier_cycle + sample_deg / 360.0) * PERIOD_S
                if instant >= end or counted >= bits:
                    break
                bit += 1
                if instant < start:
                    continue
                phase = sample_deg + generator.gauss(0.0, detector.jitter_deg)
                inside = 0.0 < phase < 180.0 - detector.duty_deg
                edge_distance = bit_period / 2 - abs(instant - centre)
                errors += int(not inside or edge_distance < FLIP_S / 2)
                counted += 1
        else:
            bit = int(end / bit_period)
        controller.clock(1, late)
        cycle += 1
    return errors
