# ============================================================================
# preroll.py  tone pre-roll that starts the ladder in steady state
# ============================================================================
"""Half-sine terms added to a tone over its first T, so that the LDI ladder
at the simulated ratios leaves the pre-roll on the tone's steady state:

    vin(tau) = A sin(2 pi f tau) + sum_k x_k sin(pi k tau / T),  tau < T

The x_k are the set with the smallest input peak among those that bring
every integrator to its steady-state value at the first input sample after
T. The ladder's state is its three integrator outputs at the end of a
period, so any three independent terms can do it, and the rest lower the
peak.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

from khulp import ldi

SAMPLE_PHASE = 0.506        # p1e falls about 253 ns after the rising edge
HISTORY_PERIODS = 4000      # 2 ms, 60 time constants of the slowest pole
CHECK_PERIODS = 40          # periods after T over which the residue is read
PEAK_GRID = 4001
BAND_HZ = 20e3
INPUT_LIMIT = 1.05          # input peak against the tone's amplitude
NODES = tuple(integ.node for integ in ldi.INTEGRATORS)


@dataclass(frozen=True)
class Preroll:
    frequency: float
    duration: float
    amplitude: float
    coefficients: tuple
    input_peak: float
    state_peaks: dict       # largest |v| of each node up to T
    state_limits: dict      # largest in-band steady-state peak of each node
    residue: float          # largest state error after T, against the amplitude


def sample_times(count, first=0):
    """Input sampling instants after the tone's start (s)."""
    return (np.arange(first, first + count) + SAMPLE_PHASE) / ldi.CLOCK_HZ


def _states(vin, capacitors):
    record = ldi.simulate(vin, capacitors=capacitors)
    return np.vstack([record[node] for node in NODES])


def _terms(tau, duration, count):
    """Half-sine term k = 1 .. count at each tau, zero from T on."""
    tau = np.asarray(tau, dtype=float)
    inside = tau < duration
    return np.stack([np.where(inside, np.sin(np.pi * k * tau / duration), 0.0)
                     for k in range(1, count + 1)], axis=1)


def in_band_peaks(capacitors, amplitude=1.0, band_hz=BAND_HZ):
    """Largest steady-state amplitude of each node for a tone up to band_hz."""
    frequencies = np.linspace(band_hz / 400, band_hz, 400)
    return {node: float(amplitude * np.abs(ldi.response(frequencies, capacitors,
                                                        output=node)).max())
            for node in NODES}


def solve(frequency, duration, terms, capacitors=None, amplitude=1.0):
    """Pre-roll of `terms` half-sines over `duration` seconds, with its peaks."""
    capacitors = ldi.nominal_capacitors() if capacitors is None else capacitors
    if terms < len(NODES):
        raise ValueError(f"a pre-roll needs at least {len(NODES)} terms, not {terms}")
    if amplitude <= 0 or duration <= 0 or frequency <= 0:
        raise ValueError("frequency, duration and amplitude must be positive")
    after = int(np.ceil(duration * ldi.CLOCK_HZ - SAMPLE_PHASE))
    if after < 2 * terms:
        raise ValueError(f"a pre-roll of {duration * 1e6:g} us is too short for {terms} terms")
    count = after + CHECK_PERIODS
    tau = sample_times(count)

    # steady state of a tone that has run since long before the start
    history = sample_times(HISTORY_PERIODS + count, -HISTORY_PERIODS)
    steady = _states(amplitude * np.sin(2 * np.pi * frequency * history),
                     capacitors)[:, HISTORY_PERIODS:]
    tone = amplitude * np.sin(2 * np.pi * frequency * tau)
    basis = _terms(tau, duration, terms)
    responses = [_states(basis[:, k], capacitors) for k in range(terms)]
    target = (steady - _states(tone, capacitors))[:, after]
    reach = np.stack([response[:, after] for response in responses], axis=1)

    # least peak: minimise p with |tone + B x| <= p on a fine grid over T
    grid = np.linspace(0.0, duration, PEAK_GRID)
    shapes = _terms(grid[:-1], duration, terms)
    wave = amplitude * np.sin(2 * np.pi * frequency * grid[:-1])
    ones = np.ones((len(wave), 1))
    bounds = np.block([[shapes, -ones], [-shapes, -ones]])
    cost = np.zeros(terms + 1)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=bounds, b_ub=np.concatenate([-wave, wave]),
                     A_eq=np.hstack([reach, np.zeros((len(NODES), 1))]), b_eq=target,
                     bounds=[(None, None)] * (terms + 1), method="highs")
    if not result.success:
        raise ValueError(f"no pre-roll found: {result.message}")
    coefficients = result.x[:terms]

    # the programme meets the state to its own tolerance; close the rest
    coefficients = coefficients + np.linalg.lstsq(reach, target - reach @ coefficients,
                                                  rcond=None)[0]

    states = _states(tone + basis @ coefficients, capacitors)
    residue = np.abs(states - steady)[:, after:].max() / amplitude
    fine = np.linspace(0.0, duration, 8 * PEAK_GRID)
    vin = amplitude * np.sin(2 * np.pi * frequency * fine) + _terms(fine, duration, terms) @ coefficients
    peaks = np.abs(states[:, :after + 1]).max(axis=1)
    return Preroll(frequency=frequency, duration=duration, amplitude=amplitude,
                   coefficients=tuple(float(value) for value in coefficients),
                   input_peak=float(np.abs(vin).max()),
                   state_peaks={node: float(peak) for node, peak in zip(NODES, peaks)},
                   state_limits=in_band_peaks(capacitors, amplitude),
                   residue=float(residue))


def check(preroll, residue_limit=1e-9):
    """Refuses a pre-roll that leaves the tone's own range or its steady state."""
    if preroll.input_peak > INPUT_LIMIT * preroll.amplitude:
        raise ValueError(f"pre-roll takes the input to {preroll.input_peak:.3f} V, past "
                         f"{INPUT_LIMIT * preroll.amplitude:.3f} V")
    for node in NODES:
        if preroll.state_peaks[node] > preroll.state_limits[node]:
            raise ValueError(f"pre-roll takes {node} to {preroll.state_peaks[node]:.3f} V, "
                             f"past its in-band peak of {preroll.state_limits[node]:.3f} V")
    if not preroll.residue <= residue_limit:
        raise ValueError(f"pre-roll leaves {preroll.residue:.2e} of the tone after T")
    return preroll


def spice_parameters(preroll):
    """The .param lines that the tone decks' sensor source reads."""
    lines = [f".param t_pre = {preroll.duration:.9e}"]
    lines += [f".param pre_{k} = {value:.12e}"
              for k, value in enumerate(preroll.coefficients, start=1)]
    return "\n".join(lines) + "\n"
