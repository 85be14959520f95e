"""Read thresholds, latch offset and noise of the ditfusetrim column, as equations."""

import math

LOAD_RATIO = 3.0
SELECT_UNITS = 3


def checked(**values):
    """Every value must be a finite number and not negative."""
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, not {value!r}")
    return values


def divider(vdd, load_ohms, path_ohms):
    """Bit-line voltage of a load from VDD over a read path to VSS."""
    checked(vdd=vdd, load_ohms=load_ohms, path_ohms=path_ohms)
    if load_ohms + path_ohms == 0:
        raise ValueError("a bit line needs a load or a read path")
    return vdd * path_ohms / (load_ohms + path_ohms)


def read_path(read_ohms, link_ohms, bench_ohms=0.0):
    return read_ohms + link_ohms + bench_ohms


def normal_read(vdd, strong_ohms, read_ohms, link_ohms, blown_ohms, blown_side="true"):
    """(BL, BLB) of a normal read: equal strong loads, one link blown by blown_ohms."""
    if blown_side not in ("true", "complement"):
        raise ValueError(f"blown_side must be true or complement, not {blown_side!r}")
    blown = divider(vdd, strong_ohms, read_path(read_ohms, link_ohms, blown_ohms))
    intact = divider(vdd, strong_ohms, read_path(read_ohms, link_ohms))
    return (blown, intact) if blown_side == "true" else (intact, blown)


def margin_read(vdd, weak_ohms, strong_ohms, read_ohms, link_ohms, bench_ohms, rref_ohms, select_ohms):
    """(tested, reference) bit-line voltages of a margin read."""
    tested = divider(vdd, weak_ohms, read_path(read_ohms, link_ohms, bench_ohms))
    reference = divider(vdd, strong_ohms, rref_ohms + select_ohms)
    return tested, reference


def load_ratio(weak_ohms, strong_ohms):
    checked(weak_ohms=weak_ohms, strong_ohms=strong_ohms)
    if strong_ohms == 0:
        raise ValueError("the strong load must be above zero")
    return weak_ohms / strong_ohms


def dc_threshold(ratio, rref_ohms, select_ohms, read_ohms, link_ohms):
    """Bench resistance at which the tested bit line equals the reference bit line."""
    checked(ratio=ratio, rref_ohms=rref_ohms, select_ohms=select_ohms, read_ohms=read_ohms, link_ohms=link_ohms)
    return ratio * (rref_ohms + select_ohms) - read_ohms - link_ohms


def margin_gain(vdd, weak_ohms, read_ohms, link_ohms, bench_ohms):
    """d(tested - reference)/d(bench), in V/ohm; the reference side does not move with the link."""
    checked(vdd=vdd, weak_ohms=weak_ohms)
    path = read_path(read_ohms, link_ohms, bench_ohms)
    return vdd * weak_ohms / (weak_ohms + path) ** 2


def offset_shift(offset_v, gain_v_per_ohm):
    """Threshold shift from a latch offset: positive offset needs a larger link to pass."""
    if not gain_v_per_ohm > 0 or not math.isfinite(offset_v):
        raise ValueError(f"offset {offset_v!r} or gain {gain_v_per_ohm!r} unusable")
    return offset_v / gain_v_per_ohm


def threshold_terms(ratio, rref_ohms, select_ohms, read_ohms, link_ohms, offset_v, gain_v_per_ohm,
                    nominal_ratio=LOAD_RATIO):
    """The margin threshold as nominal k*Rref plus the terms that move it, in ohm."""
    checked(ratio=ratio, rref_ohms=rref_ohms, select_ohms=select_ohms, read_ohms=read_ohms, link_ohms=link_ohms)
    return {
        "nominal": nominal_ratio * rref_ohms,
        "load_ratio": (ratio - nominal_ratio) * rref_ohms,
        "read_device": ratio * select_ohms - read_ohms,
        "link": -link_ohms,
        "latch": offset_shift(offset_v, gain_v_per_ohm),
    }


def threshold(ratio, rref_ohms, select_ohms, read_ohms, link_ohms, offset_v=0.0, gain_v_per_ohm=1.0):
    return sum(threshold_terms(ratio, rref_ohms, select_ohms, read_ohms, link_ohms, offset_v, gain_v_per_ohm).values())


def pelgrom_sigma(coefficient, width_um, length_um, count=1):
    """Sigma of a device of count equal units in parallel or series, coefficient per sqrt(um2)."""
    checked(coefficient=coefficient, width_um=width_um, length_um=length_um)
    if width_um * length_um * count <= 0:
        raise ValueError("a device needs an area")
    return coefficient / math.sqrt(width_um * length_um * count)


def pair_offset_sigma(contributions):
    """Input offset sigma of a differential latch; each (sensitivity, sigma) stands for a matched pair."""
    if not contributions:
        raise ValueError("no offset contributions")
    total = 0.0
    for sensitivity, sigma in contributions:
        checked(sigma=sigma)
        if not math.isfinite(sensitivity):
            raise ValueError(f"sensitivity must be finite, not {sensitivity!r}")
        total += 2.0 * (sensitivity * sigma) ** 2
    return math.sqrt(total)


def threshold_sigma(ratio, rref_ohms, threshold_ohms, gain_v_per_ohm, offset_sigma_v, read_sensitivity, read_sigma_v,
                    select_sensitivity, select_unit_sigma_v, weak_sigma, strong_sigma, rref_sigma,
                    select_units=SELECT_UNITS):
    """Mismatch sigma of the margin threshold in ohm, and each term.

    The sensitivities are in ohm of the read device's or the select's resistance per volt of threshold
    shift. The resistor sigmas are relative.
    """
    checked(threshold_ohms=threshold_ohms, offset_sigma_v=offset_sigma_v, read_sigma_v=read_sigma_v,
            select_unit_sigma_v=select_unit_sigma_v, weak_sigma=weak_sigma, strong_sigma=strong_sigma,
            rref_sigma=rref_sigma)
    terms = {
        "latch": offset_sigma_v / gain_v_per_ohm,
        "read_device": abs(read_sensitivity) * read_sigma_v,
        "select": ratio * abs(select_sensitivity) * select_unit_sigma_v / math.sqrt(select_units),
        "load_ratio": ratio * rref_ohms * math.hypot(weak_sigma, strong_sigma),
        "rref": ratio * rref_ohms * rref_sigma,
    }
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def log10_tail(x):
    """log10 of the Gaussian upper tail Q(x), kept finite far out in the tail."""
    if not math.isfinite(x):
        raise ValueError(f"tail argument must be finite, not {x!r}")
    if x < 30.0:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2.0)))
    # erfc underflows here, so the asymptotic series is used
    series = 1.0 - 1.0 / x ** 2 + 3.0 / x ** 4
    return (-x * x / 2.0 - math.log(x * math.sqrt(2.0 * math.pi)) + math.log(series)) / math.log(10.0)


def misread_log10(split_true_v, split_complement_v, offset_mean_v, offset_sigma_v, noise_sigma_v):
    """log10 of the misread probability of a normal read, from the worse of the two blown sides.

    split_true_v is BL - BLB with the true link blown, split_complement_v is BLB - BL with the
    complement link blown. The latch decides 1 where BL - BLB exceeds its offset.
    """
    checked(offset_sigma_v=offset_sigma_v, noise_sigma_v=noise_sigma_v)
    for name, value in (("split_true_v", split_true_v), ("split_complement_v", split_complement_v),
                        ("offset_mean_v", offset_mean_v)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    sigma = math.hypot(offset_sigma_v, noise_sigma_v)
    if sigma == 0:
        raise ValueError("offset and noise sigma are both zero")
    margin = min(split_true_v - offset_mean_v, split_complement_v + offset_mean_v)
    return log10_tail(margin / sigma)


def integrated_noise(density_v2_per_hz, bandwidth_hz):
    """RMS of a white input-referred density over a noise bandwidth."""
    checked(density_v2_per_hz=density_v2_per_hz, bandwidth_hz=bandwidth_hz)
    return math.sqrt(density_v2_per_hz * bandwidth_hz)


def integration_bandwidth(window_s):
    """Noise bandwidth of a latch that integrates its input for window_s before it regenerates."""
    checked(window_s=window_s)
    if window_s == 0:
        raise ValueError("the integration window must be above zero")
    return 1.0 / (2.0 * window_s)


def error_pct(model, transistor):
    """Magnitude of model minus transistor, in percent of the transistor value."""
    if not transistor > 0 or not math.isfinite(model):
        raise ValueError(f"thresholds must be finite and the transistor's positive: {model!r}, {transistor!r}")
    return 100.0 * abs(model - transistor) / transistor
