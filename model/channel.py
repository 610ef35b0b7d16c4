"""Optical path from laser drive to photodiode current, our own model of VCSEL, fibre and photodiode."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, signal

I_AVG = 67e-6
I_PP = 80e-6


@dataclass(frozen=True)
class OpticalPath:
    # The VCSEL is maximally flat (Q = 1/sqrt(2)), so it has no peaking. A peaked
    # laser would lend the receiver bandwidth it must show on its own.
    vcsel_resonance_hz: float = 1.2e9
    vcsel_q: float = 1 / np.sqrt(2)

    # 200 MHz km is an OM1-class fibre at 850 nm. Its bandwidth is the optical one,
    # where the modulated power (and so the photocurrent) falls to a half.
    fibre_length_m: float = 50.0
    fibre_modal_bandwidth_hz_km: float = 200e6

    # The transit pole is the free parameter. At 2.05 GHz it puts the whole path
    # 3 dB down at 999.7 MHz.
    pd_transit_hz: float = 2.05e9

    # SPICE has no Gaussian, so the bench realises the fibre as a Bessel-Thomson
    # filter with the same 3 dB frequency.
    fibre_bessel_order: int = 4

    @property
    def fibre_bandwidth_hz(self):
        return self.fibre_modal_bandwidth_hz_km * 1e3 / self.fibre_length_m

    @property
    def fibre_3db_hz(self):
        return self.fibre_bandwidth_hz / np.sqrt(2)

    # parts of the path

    def vcsel(self, f):
        s = 2j * np.pi * _frequencies(f)
        w0 = 2 * np.pi * self.vcsel_resonance_hz
        return w0**2 / (s**2 + s * w0 / self.vcsel_q + w0**2)

    def fibre(self, f):
        f = _frequencies(f)
        return np.exp(-np.log(2) * (f / self.fibre_bandwidth_hz) ** 2) + 0j

    def photodiode(self, f):
        return 1 / (1 + 1j * _frequencies(f) / self.pd_transit_hz)

    # realised fibre

    def fibre_bessel_poles(self):
        _, poles, _ = signal.bessel(self.fibre_bessel_order, 1, analog=True, norm="mag", output="zpk")
        return poles * 2 * np.pi * self.fibre_3db_hz

    @property
    def fibre_bessel_delay_s(self):
        return float(np.sum(-1 / self.fibre_bessel_poles()).real)

    def fibre_bessel_sections(self):
        """(resonance in Hz, Q) of each second-order section, as the bench builds them."""
        sections = []
        for pole in self.fibre_bessel_poles():
            if pole.imag > 0:
                w0 = abs(pole)
                sections.append((w0 / (2 * np.pi), w0 / (-2 * pole.real)))
        return sorted(sections)

    def fibre_realised(self, f):
        f = _frequencies(f)
        s = 2j * np.pi * f
        poles = self.fibre_bessel_poles()
        h = np.ones_like(s)
        for pole in poles:
            h = h * (-pole) / (s - pole)
        return (h * np.exp(s * self.fibre_bessel_delay_s)).astype(complex)

    # whole path

    def transfer(self, f, realised=False):
        """H(f) with the propagation delay (and the Bessel delay, when realised) taken out."""
        fibre = self.fibre_realised(f) if realised else self.fibre(f)
        return self.vcsel(f) * fibre * self.photodiode(f)

    def magnitude_db(self, f, realised=False):
        return 20 * np.log10(np.abs(self.transfer(f, realised)))

    def bandwidth_hz(self, realised=False):
        excess = lambda f: self.magnitude_db(f, realised) + 10 * np.log10(2)
        highest = 5 * min(self.vcsel_resonance_hz, self.fibre_3db_hz, self.pd_transit_hz)
        return optimize.brentq(excess, 1e6, highest, xtol=1.0)

    def pulse_response(self, unit_interval, time_step, realised=False, edge_time=0.0, span_ui=64, lead_ui=8):
        """Response to one bit of height 1 that starts at t = 0.

        The bit is a trapezoid whose edges take edge_time, so the response sums
        to exactly 1 over every UI-spaced set of samples. Returns (t, pulse).
        """
        unit_interval = _positive("unit_interval", unit_interval)
        time_step = _positive("time_step", time_step)
        edge_time = float(edge_time)
        if not np.isfinite(edge_time) or not 0 <= edge_time < unit_interval:
            raise ValueError(f"edge_time must lie in [0, unit_interval), got {edge_time}")
        samples_per_ui = unit_interval / time_step
        if abs(samples_per_ui - round(samples_per_ui)) > 1e-6 * samples_per_ui or round(samples_per_ui) < 4:
            raise ValueError("unit_interval must be a whole number (at least 4) of time steps")
        if not (int(span_ui) == span_ui and 0 <= lead_ui < span_ui):
            raise ValueError("span_ui must be whole and longer than lead_ui")
        samples_per_ui = int(round(samples_per_ui))

        # bit spectrum
        n = int(span_ui) * samples_per_ui
        f = np.fft.rfftfreq(n, time_step)
        bit = unit_interval * np.sinc(f * unit_interval) * np.exp(-1j * np.pi * f * unit_interval)
        bit *= np.sinc(f * edge_time) * np.exp(-1j * np.pi * f * edge_time)

        # The record is circular, so the acausal head of the Gaussian sits at its
        # end. We roll it round to the front.
        pulse = np.fft.irfft(self.transfer(f, realised) * bit, n) / time_step
        lead = int(round(lead_ui * samples_per_ui))
        pulse = np.roll(pulse, lead)
        t = (np.arange(n) - lead) * time_step
        return t, pulse


CHANNEL = OpticalPath()


def read_wrdata(path, columns=2):
    """Columns of an ngspice wrdata file as a float array, one column a row."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulator output at {path}")
    if path.stat().st_size == 0:
        raise ValueError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not numeric wrdata: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} time column does not increase")
    return data[:, :columns].T


def drive_from_photocurrent(current, i_avg=I_AVG, i_pp=I_PP):
    """Invert the bench's i = i_avg + i_pp (v - 0.5) to get the drive seen at the photodiode."""
    current = np.asarray(current, dtype=float)
    if not (np.isfinite(i_avg) and np.isfinite(i_pp) and i_pp > 0):
        raise ValueError(f"bad photocurrent scale i_avg={i_avg}, i_pp={i_pp}")
    return (current - i_avg) / i_pp + 0.5


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)):
        raise ValueError("frequencies must be finite")
    return f


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value
