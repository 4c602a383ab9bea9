"""Hold-edge jitter from impulse sensitivities and device noise densities."""

from dataclasses import dataclass

import numpy as np

from . import measure

LOW_FREQUENCY = 1e4
POINTS = 600


@dataclass
class Source:
    """One noisy node.

    response: edge shift per charge (s/C) of each kick (rows) on the edge it lands before and the edges after it
    (columns). weight: the time each kick stands for (s), so that sum(weight * response) is the integral of the
    impulse sensitivity. plateau: the shift per charge that stays on every later edge (vctrl on its loop
    capacitor). frequency, density: the node's noise current (Hz, A^2/Hz one-sided). common: the node moves the
    line as well as the hold edge, so the loop takes out its slow part. duty: the share of each cycle that the noise
    reaches the node.
    """
    name: str
    response: np.ndarray
    weight: np.ndarray
    frequency: np.ndarray
    density: np.ndarray
    common: bool = False
    plateau: float = 0.0
    duty: float = 1.0

    def __post_init__(self):
        self.response = np.atleast_2d(np.asarray(self.response, float))
        self.weight = np.asarray(self.weight, float).reshape(-1)
        self.frequency = np.asarray(self.frequency, float)
        self.density = np.asarray(self.density, float)
        if self.response.shape[0] != self.weight.size or self.weight.size == 0:
            raise measure.MeasureError(f"{self.name}: {self.response.shape[0]} kicks for {self.weight.size} weights")
        if not (np.all(np.isfinite(self.response)) and np.isfinite(self.plateau) and np.all(self.weight > 0)):
            raise measure.MeasureError(f"{self.name}: a sensitivity or kick spacing is not a finite number")
        check_density(self.name, self.frequency, self.density)


def check_density(name, frequency, density):
    if frequency.size < 2 or frequency.shape != density.shape:
        raise measure.MeasureError(f"{name}: {frequency.size} noise frequencies for {density.size} densities")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError(f"{name}: the noise table is not a positive density on rising frequencies")


def read_density(path, name):
    """(frequency, A^2/Hz) from the noise deck's wrdata of inoise_spectrum (A/sqrt(Hz)) and onoise_spectrum."""
    table = measure.read_wrdata(path, ["inoise", "onoise"])
    frequency, density = table["time"], table["inoise"] ** 2
    check_density(name, frequency, density)
    return frequency, density


def at(frequency, density, where):
    """Density at the given frequencies, interpolated in log-log; the table must cover them."""
    where = np.asarray(where, float)
    if np.any(where < frequency[0] * (1 - 1e-9)) or np.any(where > frequency[-1] * (1 + 1e-9)):
        raise measure.MeasureError(f"the noise table covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                   f"not {where.min():.3g} to {where.max():.3g} Hz")
    return np.exp(np.interp(np.log(where), np.log(frequency), np.log(density)))


def loop_corner(alpha, fin):
    """First-order loop that corrects alpha of the error each cycle: fL = alpha fin / (2 pi)."""
    return alpha * fin / (2 * np.pi)


def loop_highpass(frequency, corner):
    return np.abs(frequency / (frequency + 1j * corner)) ** 2


def transfer(source, frequency, period):
    """H_k(f) = sum over edges m of response[k, m] exp(-j w m T), with the plateau carried to every later edge.
    One row a kick."""
    delay = np.exp(-2j * np.pi * np.outer(frequency, np.arange(source.response.shape[1])) * period)
    found = source.response @ delay.T
    if source.plateau:
        later = np.exp(-2j * np.pi * frequency * period * source.response.shape[1])
        found = found + source.plateau * later / (1 - np.exp(-2j * np.pi * frequency * period))
    return found


def edge_spectrum(source, frequency, period, white_top, corner):
    """One-sided density of the edge's time (s^2/Hz) that the source gives at the frequencies.

    White noise at S_w adds T S_w sum_k w_k |H_k|^2, which integrates to (S_w / 2) integral(Gamma^2) over 0 to
    fin/2 for a fast node. The rest of the density is slow, so every kick sees the same current and it adds
    |sum_k w_k H_k|^2 (S - S_w), that is (integral Gamma)^2 (S - S_w). A switched source carries its white noise
    for the duty share of the time and its slow noise at the duty share of its size."""
    white = at(source.frequency, source.density, white_top)
    slow = np.clip(at(source.frequency, source.density, frequency) - white, 0, None)
    each = transfer(source, frequency, period)
    coherent = np.abs(source.weight @ each) ** 2
    incoherent = (np.abs(each) ** 2).T @ source.weight
    spectrum = source.duty ** 2 * coherent * slow + source.duty * period * white * incoherent
    return spectrum * loop_highpass(frequency, corner) if source.common else spectrum


def band(fin, points=POINTS):
    return np.geomspace(LOW_FREQUENCY, fin / 2, points)


def integrate(frequency, spectrum):
    return float(np.sum(np.diff(frequency) * (spectrum[1:] + spectrum[:-1]) / 2))


def budget(sources, fin, alpha):
    """(frequency, {name: edge spectrum}, {name: variance in s^2}) over 10 kHz to fin/2."""
    frequency = band(fin)
    corner = loop_corner(alpha, fin)
    spectra = {source.name: edge_spectrum(source, frequency, 1 / fin, fin / 2, corner) for source in sources}
    if len(spectra) != len(sources):
        raise measure.MeasureError("two sources share a name")
    return frequency, spectra, {name: integrate(frequency, spectrum) for name, spectrum in spectra.items()}


def shares(variances):
    """{name: (rms in s, share of the total variance in %)} and the total rms in s."""
    total = sum(variances.values())
    if not total > 0:
        raise measure.MeasureError("the sources add no variance")
    return {name: (np.sqrt(value), 100 * value / total) for name, value in variances.items()}, np.sqrt(total)


def leading(variances):
    """The source with the largest variance; the first of equals."""
    return max(variances, key=lambda name: variances[name])


def worst(figures):
    """(key, value) of the largest figure; the first of equals."""
    if not figures:
        raise measure.MeasureError("no figure to pick from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def phase_noise(spectrum, fin):
    """L(f) in dBc/Hz from the edge-time density: half the phase density (2 pi fin)^2 S_t."""
    return 10 * np.log10((2 * np.pi * fin) ** 2 * np.asarray(spectrum) / 2)


def write_phase_noise(path, frequency, spectra, fin):
    names = list(spectra)
    total = sum(spectra.values())
    rows = ["offset_hz," + ",".join(f"{name}_dbc_hz" for name in names) + ",total_dbc_hz"]
    for index, offset in enumerate(frequency):
        values = [phase_noise(spectra[name][index], fin) for name in names] + [phase_noise(total[index], fin)]
        rows.append(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values))
    path.write_text("\n".join(rows) + "\n")
