# -----------------------------------------------------------------------------
# shared.py    Kit thresholds and error bound of synthetic tests
# -----------------------------------------------------------------------------

# ASAP7 library thresholds, as fractions of VDD
THRESHOLDS = {
    "input_threshold_pct_rise":      0.5,
    "input_threshold_pct_fall":      0.5,
    "output_threshold_pct_rise":     0.5,
    "output_threshold_pct_fall":     0.5,
    "slew_lower_threshold_pct_rise": 0.1,
    "slew_lower_threshold_pct_fall": 0.1,
    "slew_upper_threshold_pct_rise": 0.9,
    "slew_upper_threshold_pct_fall": 0.9,
}


def within(value, reference, pct, floor):
    """Error against a reference, allowed the larger of pct and floor."""
    error = abs(value - reference)
    return error <= max(abs(reference) * pct / 100.0, floor)
