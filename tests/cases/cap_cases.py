# =============================================================================
# cap_cases.py : altered CDL views of the capacitor array cells
# =============================================================================

def without_dummy(source, directory):
    """The CDL view with its last dummy unit (both plates on one net) left out."""
    lines = source.read_text().splitlines(keepends=True)
    dummies = [index for index, line in enumerate(lines)
               if "cap_cmim" in line and not line.startswith("*")
               and line.split()[1] == line.split()[2]]
    if not dummies:
        raise ValueError("no dummy unit in %s" % source)
    del lines[dummies[-1]]
    path = directory / ("short_" + source.name)
    path.write_text("".join(lines))
    return path
