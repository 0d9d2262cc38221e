"""Pole radius and angle against centre frequency and Q.

The relations are eqs. (8) to (9b) of "MOS Sampled Data Recursive Filters
Using Switched Capacitor Integrators" (section III.B).
"""

import math


def pole_from_response(f0: float, q: float, fc: float) -> tuple[float, float]:
    if not (f0 > 0 and q > 0.5 and fc > 2 * f0):
        raise ValueError(f"no complex pole pair for f0 = {f0}, Q = {q}, fc = {fc}")
    log_radius = -math.pi * f0 / (q * fc)
    angle = math.sqrt((2 * math.pi * f0 / fc) ** 2 - log_radius**2)
    return math.exp(log_radius), angle


def response_from_pole(radius: float, angle: float, fc: float) -> tuple[float, float]:
    if not (0 < radius < 1 and 0 < angle < math.pi):
        raise ValueError(f"pole at R = {radius}, theta = {angle} is not a stable complex pair")
    log_radius = math.log(radius)
    f0 = fc / (2 * math.pi) * math.sqrt(angle**2 + log_radius**2)
    q = -math.pi * f0 / (fc * log_radius)
    return f0, q
