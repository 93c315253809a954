import numpy as np
from scipy.constants import Boltzmann


def _phase(f, time):
    return 2j * np.pi * np.asarray(f, dtype=float) * time


def window(f, tint):
    """Integration window |Tint sinc(pi f Tint)|, reference eq. 5 to 7."""
    return np.abs(tint * np.sinc(np.asarray(f, dtype=float) * tint))


def integrator_gain(open_loop, cint, cdet):
    """Noise gain of A1 to vin, (Cint + Cdet) / (Cint + (Cint + Cdet) / A(f)), reference eq. 6."""
    return (cint + cdet) / (cint + (cint + cdet) / np.asarray(open_loop))


def open_loop_table(f, gain_db, gbw):
    """One-pole open loop A0 / (1 + j f A0 / GBW), reference eq. 8."""
    dc_gain = 10.0 ** (gain_db / 20.0)
    return dc_gain / (1.0 + 1j * np.asarray(f, dtype=float) * dc_gain / gbw)


def off_switch(f, roff, cint):
    """Sr open across Cint, 1 / (1 + j 2 pi f Roff Cint), reference eq. 9."""
    return 1.0 / (1.0 + _phase(f, roff * cint))


def follower(open_loop):
    """Unity buffer A / (1 + A), reference eq. 18 for a one-pole op-amp."""
    open_loop = np.asarray(open_loop)
    return open_loop / (1.0 + open_loop)


def switch_pole(f, impedance, capacitance):
    """A series impedance onto a capacitor, 1 / (1 + j 2 pi f Z C).

    Z is a switch's resistance, or that plus the closed-loop output impedance of the
    op-amp that drives it, complex and given at every f.
    """
    return 1.0 / (1.0 + _phase(f, np.asarray(impedance) * capacitance))


def correlated_double_sample(first, second, f, interval):
    """first - second exp(-j 2 pi f interval), where second was taken interval before first."""
    return first - second * np.exp(-_phase(f, interval))


def charge_share(c1, cp2):
    """Hold operator of the charge transfer, C1 / (C1 + Cp2)."""
    return c1 / (c1 + cp2)


def delay(f, time):
    return np.exp(-_phase(f, time))


def switch_density(resistance, temperature):
    """Thermal noise 4 k T R of a switch or a resistor, V^2/Hz, reference eq. 24."""
    return 4.0 * Boltzmann * temperature * resistance


def sampled_variance(capacitance, temperature):
    """kT/C left on a capacitor when its switch opens, V^2."""
    return Boltzmann * temperature / capacitance
