def printed(log, names, pattern):
    """Values that ngspice printed as NAME = VALUE, for the names asked; one each, none missing."""
    found = {}
    for name, value in pattern.findall(log.read_text(errors="replace")):
        if name not in names:
            continue
        if name in found:
            raise AssertionError(f"{log.name}: {name} printed twice")
        found[name] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise AssertionError(f"{log.name}: no result for {', '.join(missing)}")
    return found


def levels(header, vdd):
    """Measure levels in volts, all taken from the shipped Liberty header."""
    values = {}
    for edge in ("rise", "fall"):
        lower, upper = header.slew_thresholds[edge]
        values[f"in_{edge}"] = header.input_threshold[edge] * vdd
        values[f"out_{edge}"] = header.output_threshold[edge] * vdd
        values[f"lower_{edge}"] = lower * vdd
        values[f"upper_{edge}"] = upper * vdd
    return {key: f"{value:.9g}" for key, value in values.items()}
