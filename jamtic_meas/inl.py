"""Endpoint-fit linearity of a delay-against-code transfer."""

import numpy as np


def endpoint_fit(codes, delays):
    """INL in LSB at each code against the line through the two end codes, and the LSB in s."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 3:
        raise ValueError("need at least three codes with one delay each")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is missing")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise")
    lsb = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    if lsb == 0:
        raise ValueError("the end codes have equal delays")
    line = delays[0] + lsb * (codes - codes[0])
    return (delays - line) / lsb, lsb


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def inl_codes(points=33, full_scale=255):
    """The evenly spaced test codes, round(255 k / 32) for k = 0 to 32."""
    return [int(np.floor(full_scale * k / (points - 1) + 0.5)) for k in range(points)]
