"""Sampled loop transfer"""

import math

import numpy as np

REF_PERIOD = 8e-9
LATENCY = 1.45


class LoopError(ValueError):
    pass


def check(alpha, rho, gain, latency):
    for name, value in (("alpha", alpha), ("rho", rho), ("gain", gain), ("latency", latency)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LoopError(f"{name} must be a finite number")
    if alpha <= 0 or rho < 0 or gain <= 0:
        raise LoopError("alpha and gain must be positive and rho not negative")
    if latency < 1:
        raise LoopError("the latency must be at least one cycle, since a code loads on the CKR edge after its word's")


def hold(w, latency):
    """Share of a cycle's phase advance that each earlier code gives, as a polynomial in w = 1/z.

    A code computed from the word of edge n loads latency cycles after that
    edge and holds one cycle, from n + latency to n + latency + 1. The cycle
    that ends at edge m runs from m - 1 to m, so it takes the code of edge
    m - whole - 1 for a share 1 - part and that of m - whole - 2 for part.
    """
    whole = math.floor(latency)
    part = latency - whole
    return (1 - part) * w ** (whole + 1) + part * w ** (whole + 2)


def transfer(frequency, alpha, rho, gain, latency=LATENCY, period=REF_PERIOD):
    """Closed-loop transfer from REF phase to DIV phase at the given frequencies.

    The word error e is REF's lateness less DIV's, in TDC codes, and the
    filter computes fine = I + alpha*e and then I <- I + rho*e. Each fine
    step advances DIV's lateness by gain codes a cycle.
    """
    check(alpha, rho, gain, latency)
    w = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) * period)
    loop_filter = alpha + rho * w / (1 - w)
    plant = gain * hold(w, latency) / (1 - w)
    open_loop = loop_filter * plant
    return open_loop / (1 + open_loop)


def poles(alpha, rho, gain, latency=LATENCY):
    """Closed-loop poles in z: roots of (1 - w)^2 + gain*(alpha - (alpha - rho)*w)*hold(w) with w = 1/z.

    With rho = 0 the filter has no integrator, and the factor 1 - w that
    both terms then share is divided out, so that no pole sits at z = 1.
    """
    check(alpha, rho, gain, latency)
    whole = math.floor(latency)
    part = latency - whole
    shares = np.zeros(whole + 3)
    shares[whole + 1] = 1 - part
    shares[whole + 2] = part
    if rho == 0:
        characteristic = gain * alpha * shares
        characteristic[:2] += [1.0, -1.0]
    else:
        characteristic = gain * np.convolve([alpha, -(alpha - rho)], shares)
        characteristic[:3] += [1.0, -2.0, 1.0]
    roots = np.roots(characteristic[::-1])
    return 1 / roots


def bandwidth_peaking(alpha, rho, gain, latency=LATENCY, period=REF_PERIOD):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop.

    The -3 dB point is the first fall of |H| through 1/sqrt(2) above the
    peak, found by bisection. An unstable loop raises.
    """
    if np.any(np.abs(poles(alpha, rho, gain, latency)) >= 1):
        raise LoopError(f"the loop is unstable at alpha {alpha}, rho {rho}, gain {gain}, latency {latency}")
    nyquist = 0.5 / period
    grid = np.geomspace(nyquist * 1e-5, nyquist * 0.999, 20000)
    magnitude = np.abs(transfer(grid, alpha, rho, gain, latency, period))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise LoopError("|H| never falls 3 dB below the Nyquist frequency")
    low, high = grid[peak + below[0] - 1], grid[peak + below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(middle, alpha, rho, gain, latency, period)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), 20 * math.log10(magnitude[peak])
