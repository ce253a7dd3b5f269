"""Frequency and Q trim of the tank through FCODE and QCODE."""

import dataclasses
import math

from . import measure

FCODE_MAX = 15
QCODE_MAX = 31
MIN_MARGIN = 4
BANDWIDTH_MAX = 38e6
BANDWIDTH_LIMIT = 45e6
REJECTION_FREQ = 775e6
REJECTION_MIN_DB = 19.0
CENTRE_TOLERANCE = 4.1e6
GAIN_FREQ = 915e6
GAIN_MIN_DB = 18.0
BAND = (904e6, 926e6)
BAND_GAIN_MIN_DB = 15.0


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Response:
    f_peak: float
    g_peak: float
    bw_3db: float | None
    gain_915: float
    gain_band_min: float
    rejection: float

    @property
    def gain_margin(self):
        return min(self.gain_915 - GAIN_MIN_DB, self.gain_band_min - BAND_GAIN_MIN_DB)

    def describe(self):
        bandwidth = "none" if self.bw_3db is None else f"{self.bw_3db / 1e6:.2f} MHz"
        return (f"peak {self.f_peak / 1e6:.2f} MHz {self.g_peak:.2f} dB, bw {bandwidth}, "
                f"gain915 {self.gain_915:.2f} dB, band min {self.gain_band_min:.2f} dB, "
                f"rejection {self.rejection:.2f} dB")


@dataclasses.dataclass
class TrimRun:
    number: int
    step: str
    fcode: int
    qcode: int
    conductance: float | None = None
    response: Response | None = None
    failure: str | None = None

    def describe(self):
        if self.failure is not None:
            found = f"failed: {self.failure}"
        elif self.response is not None:
            found = self.response.describe()
        else:
            found = f"G = {self.conductance:.4g} S"
        return f"{self.number:3d}  {self.step:<14s} F{self.fcode:<3d} Q{self.qcode:<3d} {found}"


@dataclasses.dataclass
class TrimResult:
    fcode: int
    qcode: int
    onset: int
    margin: int
    f_peak: float
    bw_3db: float
    gain_915: float
    gain_band_min: float
    runs: int
    log: list
    first_onset: int
    picked_qcode: int

    def describe(self):
        lines = [
            f"FCODE {self.fcode}, QCODE {self.qcode}, onset {self.onset}, margin {self.margin}",
            f"peak {self.f_peak / 1e6:.2f} MHz, bw {self.bw_3db / 1e6:.2f} MHz, "
            f"gain915 {self.gain_915:.2f} dB, band min {self.gain_band_min:.2f} dB, {self.runs} runs",
        ]
        return "\n".join(lines + [run.describe() for run in self.log])


def _inverse_square(frequency):
    return (1e9 / frequency) ** 2


class _Search:
    def __init__(self, tank, f_target, max_runs):
        self.tank = tank
        self.f_target = f_target
        self.max_runs = max_runs
        self.responses = {}
        self.conductances = {}
        self.log = []
        self.step = ""
        self.slope = None

    def fail(self, message):
        found = "\n".join(run.describe() for run in self.log) or "no runs"
        raise TrimError(f"{message}\nruns so far:\n{found}")

    def _new_run(self, fcode, qcode):
        if len(self.log) >= self.max_runs:
            self.fail(f"trim needs more than {self.max_runs} runs")
        run = TrimRun(len(self.log) + 1, self.step, fcode, qcode)
        self.log.append(run)
        return run

    # Cached tank runs
    def response(self, fcode, qcode):
        key = (fcode, qcode)
        if key in self.responses:
            return self.responses[key]
        run = self._new_run(fcode, qcode)
        freq, gain = self.tank.response(fcode, qcode)
        try:
            f_peak, g_peak = measure.peak(freq, gain)
            gain_915 = measure.value_at(freq, gain, GAIN_FREQ)
            gain_band_min = measure.band_min(freq, gain, *BAND)
            # The Q code pulls the peak up (by 9 MHz at ss_hot from code 0 to 11), so a response
            # seen before the final centring reads 775 MHz too far out. Rejection is read at 775 MHz
            # scaled by the peak's offset, which is what the same code gives once centred.
            rejection = measure.rejection_db(freq, gain, REJECTION_FREQ * f_peak / self.f_target)
        except measure.MeasureError as error:
            run.failure = str(error)
            self.fail(f"response at FCODE {fcode}, QCODE {qcode} cannot be measured: {error}")
        try:
            bandwidth = measure.bandwidth_3db(freq, gain)
        except measure.MeasureError:
            bandwidth = None
        run.response = Response(f_peak, g_peak, bandwidth, gain_915, gain_band_min, rejection)
        self.responses[key] = run.response
        return run.response

    def conductance(self, fcode, qcode):
        key = (fcode, qcode)
        if key in self.conductances:
            return self.conductances[key]
        run = self._new_run(fcode, qcode)
        value = float(self.tank.conductance(fcode, qcode))
        if not math.isfinite(value):
            run.failure = f"conductance is {value}"
            self.fail(f"tank conductance at FCODE {fcode}, QCODE {qcode} is {value}")
        run.conductance = value
        self.conductances[key] = value
        return value

    # Frequency centring
    def centre(self, qcode, start):
        f_start = self.response(start, qcode).f_peak
        if self.slope is None:
            partner = start + 7 if start < 8 else start - 7
            f_partner = self.response(partner, qcode).f_peak
            self.slope = (_inverse_square(f_partner) - _inverse_square(f_start)) / (partner - start)
            if not self.slope > 0:
                self.fail(f"peak does not fall with FCODE ({f_start / 1e6:.2f} MHz at {start}, "
                          f"{f_partner / 1e6:.2f} MHz at {partner})")

        # 1/f^2 is linear in the bank capacitance, so in FCODE
        offset = (_inverse_square(self.f_target) - _inverse_square(f_start)) / self.slope
        best = min(max(round(start + offset), 0), FCODE_MAX)

        for _ in range(FCODE_MAX + 1):
            f_best = self.response(best, qcode).f_peak
            neighbour = best + (1 if f_best > self.f_target else -1)
            if not 0 <= neighbour <= FCODE_MAX:
                break
            f_neighbour = self.response(neighbour, qcode).f_peak
            if abs(f_neighbour - self.f_target) >= abs(f_best - self.f_target):
                break
            best = neighbour

        f_best = self.response(best, qcode).f_peak
        if best in (0, FCODE_MAX) and abs(f_best - self.f_target) > CENTRE_TOLERANCE:
            self.fail(f"FCODE saturates at {best} with the peak at {f_best / 1e6:.2f} MHz, "
                      f"{(f_best - self.f_target) / 1e6:+.2f} MHz from {self.f_target / 1e6:.2f} MHz")
        return best

    # Oscillation onset
    def onset(self, fcode, guess=None):
        def negative(qcode):
            return self.conductance(fcode, qcode) < 0

        if guess is None:
            if not negative(QCODE_MAX):
                self.no_onset(fcode)
            if negative(0):
                return 0
            low, high = 0, QCODE_MAX
        else:
            # Gallop away from the guess until the sign change is bracketed
            guess = min(max(guess, 0), QCODE_MAX)
            step = 1
            if negative(guess):
                high = guess
                for _ in range(QCODE_MAX + 1):
                    if high == 0:
                        return 0
                    probe = max(high - step, 0)
                    if not negative(probe):
                        low = probe
                        break
                    high = probe
                    step *= 2
            else:
                low = guess
                for _ in range(QCODE_MAX + 1):
                    if low == QCODE_MAX:
                        self.no_onset(fcode)
                    probe = min(low + step, QCODE_MAX)
                    if negative(probe):
                        high = probe
                        break
                    low = probe
                    step *= 2

        for _ in range(QCODE_MAX + 1):
            if high - low <= 1:
                break
            middle = (low + high) // 2
            if negative(middle):
                high = middle
            else:
                low = middle
        return high

    def no_onset(self, fcode):
        conductance = self.conductances.get((fcode, QCODE_MAX))
        self.fail(f"no onset up to QCODE {QCODE_MAX} at FCODE {fcode} "
                  f"(G = {conductance:.4g} S there), so no Q margin can be shown")

    # Q code choice
    def pick_qcode(self, fcode, onset):
        highest = onset - MIN_MARGIN
        if highest < 0:
            self.fail(f"onset at QCODE {onset} (FCODE {fcode}) leaves no code {MIN_MARGIN} below it")

        candidates = []
        for qcode in range(highest, -1, -1):
            bandwidth = self.response(fcode, qcode).bw_3db
            if bandwidth is None:
                break
            candidates.append(qcode)
            if bandwidth > BANDWIDTH_MAX:
                break

        responses = {qcode: self.responses[(fcode, qcode)] for qcode in candidates}
        if not candidates or min(response.bw_3db for response in responses.values()) > BANDWIDTH_LIMIT:
            narrowest = self.responses[(fcode, highest)].bw_3db
            shown = "wider than the sweep" if narrowest is None else f"{narrowest / 1e6:.2f} MHz"
            self.fail(f"no legal Q code meets {BANDWIDTH_LIMIT / 1e6:.0f} MHz at FCODE {fcode}: "
                      f"onset {onset}, QCODE {highest} gives {shown}")

        # The lowest code that rejects enough keeps the widest bandwidth, and so the best IIP3
        rejecting = [qcode for qcode in candidates
                     if responses[qcode].bw_3db <= BANDWIDTH_MAX
                     and responses[qcode].rejection >= REJECTION_MIN_DB]
        if rejecting:
            return min(rejecting)

        legal = [qcode for qcode in candidates if responses[qcode].bw_3db <= BANDWIDTH_LIMIT]
        return max(legal, key=lambda qcode: responses[qcode].rejection)


def centre(tank, qcode, f_target=915e6, start=4, max_runs=30):
    """FCODE whose peak at this QCODE is nearest f_target."""
    search = _Search(tank, f_target, max_runs)
    search.step = f"centre Q{qcode}"
    return search.centre(qcode, start)


def find_onset(tank, fcode, guess=None, max_runs=30):
    """Lowest QCODE with a negative tank conductance at this FCODE."""
    search = _Search(tank, 915e6, max_runs)
    search.step = "onset"
    return search.onset(fcode, guess)


def trim(tank, f_target=915e6, max_runs=30):
    search = _Search(tank, f_target, max_runs)

    search.step = "centre Q0"
    first_fcode = search.centre(0, 4)

    search.step = "onset"
    first_onset = search.onset(first_fcode)

    search.step = "pick Q"
    picked_qcode = search.pick_qcode(first_fcode, first_onset)

    search.step = f"centre Q{picked_qcode}"
    fcode = search.centre(picked_qcode, first_fcode)

    # The tank loss moves with frequency, so the onset is found again at the final FCODE
    search.step = "final onset"
    onset = search.onset(fcode, first_onset)
    qcode = min(picked_qcode, onset - MIN_MARGIN)
    if qcode < 0:
        search.fail(f"onset at QCODE {onset} (FCODE {fcode}) leaves no code {MIN_MARGIN} below it")

    search.step = "final"
    final = search.response(fcode, qcode)
    if final.bw_3db is None or final.bw_3db > BANDWIDTH_LIMIT:
        shown = "wider than the sweep" if final.bw_3db is None else f"{final.bw_3db / 1e6:.2f} MHz"
        search.fail(f"final code pair F{fcode} Q{qcode} gives {shown}, "
                    f"more than {BANDWIDTH_LIMIT / 1e6:.0f} MHz")

    return TrimResult(
        fcode=fcode,
        qcode=qcode,
        onset=onset,
        margin=onset - qcode,
        f_peak=final.f_peak,
        bw_3db=final.bw_3db,
        gain_915=final.gain_915,
        gain_band_min=final.gain_band_min,
        runs=len(search.log),
        log=search.log,
        first_onset=first_onset,
        picked_qcode=picked_qcode,
    )


def field_qcode(reported_onset, factory_onset, factory_qcode):
    """QCODE for a re-trim in the field, from the onset that the test reports there.

    The factory's distance from its reported onset to its QCODE is kept, and one more code is
    given up because the search may report onset+1. The result is clipped to the legal codes.
    """
    for name, value in (("reported onset", reported_onset), ("factory onset", factory_onset),
                        ("factory QCODE", factory_qcode)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= QCODE_MAX:
            raise ValueError(f"{name} {value!r} is not a code from 0 to {QCODE_MAX}")
    if factory_qcode >= factory_onset:
        raise ValueError(f"factory QCODE {factory_qcode} is not below its reported onset {factory_onset}")
    code = reported_onset - (factory_onset - factory_qcode) - 1
    return min(max(code, 0), QCODE_MAX)
