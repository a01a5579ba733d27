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
