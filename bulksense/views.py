# =============================================================================
# views.py: agreement between a cell's LEF and its CDL
# =============================================================================

from bulksense import cdl, kit


class ViewError(ValueError):
    pass


def check_pins(lef_path, cdl_path, cell):
    """The LEF macro's pins must be exactly the CDL subcircuit's ports."""
    lef = kit.read_lef(lef_path)
    if cell not in lef.macros:
        raise ViewError(f"{lef_path}: no MACRO {cell}")
    pins = set(lef.macros[cell].pins)
    ports = set(cdl.read(cdl_path, cell).ports)
    extra, missing = sorted(pins - ports), sorted(ports - pins)
    if extra or missing:
        raise ViewError(f"{cell}: LEF pins not in the CDL {extra}, CDL ports not in the LEF {missing}")
    return sorted(pins)
