"""Averaged model of the converter loop, as the architecture's Loop budget writes it.

Per volt of the output sense VOS the compensator is

    C(s) = 1/2 K_VCO / s * exp(-s t_I)                     integral: the VCO pair, FB = VOS / 2
         + 1/2 K_VCDL1 f_sw * exp(-s t_P)                   proportional: VCDL1 from FB
         + K_VCDL2 f_sw * s tau / (1 + s tau) * exp(-s t_D)  derivative: VCDL2 behind the HPF on VOS

with t_D = tau2 / 2 + t0, t_P = tau1 / 2 + tau2 + t0, t_I = tau1 + tau2 + t0 and t0 = half a period plus
the phase detector and drivers. The plant is VIN * Z / (s L + R_s + Z), where Z is the load in parallel
with the output capacitor and its ESR, and R_s the series loss of the FETs and the inductor. The loop gain
is L(s) = C(s) * plant(s). Each delay is a second-order Pade section, so the closed loop is a ratio of
polynomials whose roots are its poles.

Units inside: microseconds, microhenries, microfarads, ohms, MHz. Run as
`python3 -m nukphase.loopmodel [name=value ...]` with the names of Loop below (gains in ns/V and MHz/V)."""

import sys
from dataclasses import dataclass, fields, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    vin: float = 3.3          # V
    l_uh: float = 0.47        # board inductor
    c_uf: float = 1.0         # board capacitor
    r_series: float = 0.45    # FETs, DCR and ESR in series with the inductor, ohm
    r_esr: float = 0.01       # ohm
    r_load: float = 8.0       # 150 mA at 1.2 V
    f_sw: float = 10.0        # MHz
    k_vco: float = 0.909      # MHz/V of FB
    k_vcdl1: float = 28.2     # ns/V of FB
    tau1: float = 7.9         # ns, VCDL1 delay
    k_vcdl2: float = 812.0    # ns/V of VD
    tau2: float = 71.0        # ns, VCDL2 delay
    tau_hpf: float = 40.0     # ns
    t_pd: float = 10.0        # ns, phase detector and drivers


def _mul(a, b):
    return np.polymul(a[0], b[0]), np.polymul(a[1], b[1])


def _add(a, b):
    return np.polyadd(np.polymul(a[0], b[1]), np.polymul(b[0], a[1])), np.polymul(a[1], b[1])


def _delay(t):
    """Second-order Pade section of exp(-s t)."""
    return np.array([t * t / 12, -t / 2, 1.0]), np.array([t * t / 12, t / 2, 1.0])


def delays(loop):
    """t_D, t_P and t_I in microseconds."""
    t0 = 0.5 / loop.f_sw + loop.t_pd * 1e-3
    tau1, tau2 = loop.tau1 * 1e-3, loop.tau2 * 1e-3
    return tau2 / 2 + t0, tau1 / 2 + tau2 + t0, tau1 + tau2 + t0


def compensator(loop):
    """Duty per volt of VOS, as numerator and denominator in s (1/us)."""
    t_d, t_p, t_i = delays(loop)
    tau = loop.tau_hpf * 1e-3
    integral = _mul(([loop.k_vco / 2], [1.0, 0.0]), _delay(t_i))
    proportional = _mul(([loop.k_vcdl1 * 1e-3 * loop.f_sw / 2], [1.0]), _delay(t_p))
    derivative = _mul(([loop.k_vcdl2 * 1e-3 * loop.f_sw * tau, 0.0], [tau, 1.0]), _delay(t_d))
    return _add(_add(integral, proportional), derivative)


def _output_load(loop):
    """Z, the load in parallel with the output capacitor and its ESR, as numerator and denominator."""
    return (np.array([loop.r_load * loop.c_uf * loop.r_esr, loop.r_load]),
            np.array([loop.c_uf * (loop.r_load + loop.r_esr), 1.0]))


def plant(loop):
    """VOS per unit of duty."""
    z_num, z_den = _output_load(loop)
    den = np.polyadd(np.polymul([loop.l_uh, loop.r_series], z_den), z_num)
    return loop.vin * z_num, den


def loop_gain(loop):
    return _mul(plant(loop), compensator(loop))


def crossovers(loop, f_low=1e-3, f_high=10.0, count=20000):
    """Every frequency (MHz) where |L| crosses 1, with the phase margin there in degrees."""
    num, den = loop_gain(loop)
    f = np.logspace(np.log10(f_low), np.log10(f_high), count)
    gain = np.polyval(num, 2j * np.pi * f) / np.polyval(den, 2j * np.pi * f)
    phase = np.unwrap(np.angle(gain)) * 180 / np.pi
    index = np.nonzero(np.diff(np.sign(np.abs(gain) - 1)))[0]
    return [(float(f[i]), float(180 + phase[i])) for i in index]


def closed_loop_poles(loop, f_max=3.0):
    """Poles of 1 / (1 + L) below f_max (MHz) with their damping, one of each conjugate pair."""
    num, den = loop_gain(loop)
    roots = np.roots(np.polyadd(den, num))
    poles = [(abs(p) / (2 * np.pi), -p.real / abs(p)) for p in roots if p.imag >= -1e-12 and abs(p) < 2 * np.pi * f_max]
    return sorted(poles)


def load_step(loop, step_a=0.15, stop_us=15.0, points=15001):
    """Output change after a load current step at t = 0, from the closed-loop output impedance by residues."""
    z_num, _ = _output_load(loop)
    # open-loop output impedance (s L + R_s) || Z, over the plant's denominator, then divided by 1 + L
    zo = np.polymul([loop.l_uh, loop.r_series], z_num), plant(loop)[1]
    l_num, l_den = loop_gain(loop)
    num = np.polymul(zo[0], l_den)
    den = np.polymul(zo[1], np.polyadd(l_den, l_num))
    # step response: residues of num / (s den) at each pole
    den_s = np.polymul(den, [1.0, 0.0])
    time = np.linspace(0, stop_us, points)
    response = np.zeros_like(time, dtype=complex)
    derivative = np.polyder(den_s)
    for pole in np.roots(den_s):
        response += np.polyval(num, pole) / np.polyval(derivative, pole) * np.exp(pole * time)
    return time, -step_a * response.real


def summary(loop):
    lines = [f"crossover {f * 1e3:.0f} kHz, phase margin {pm:.1f} deg" for f, pm in crossovers(loop)]
    for f, zeta in closed_loop_poles(loop):
        lines.append(f"closed-loop pole {f * 1e3:.0f} kHz, damping {zeta:.2f}")
    time, dv = load_step(loop)
    outside = np.nonzero(np.abs(dv - dv[-1]) > 1e-3)[0]
    lines.append(f"150 mA load step: undershoot {-dv.min() * 1e3:.1f} mV, "
                 f"within 1 mV of its end after {time[outside[-1]] if len(outside) else 0:.2f} us")
    return lines


def parse(argv):
    loop = Loop()
    names = {field.name for field in fields(Loop)}
    for word in argv:
        name, _, value = word.partition("=")
        if name not in names or not value:
            raise ValueError(f"not name=value with a name of {', '.join(sorted(names))}: {word}")
        loop = replace(loop, **{name: float(value)})
    return loop


def main(argv):
    try:
        loop = parse(argv[1:])
    except ValueError as error:
        print(f"loopmodel: {error}", file=sys.stderr)
        return 2
    print("\n".join(summary(loop)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
