# Wire and via resistance of drawn metal

# Typical sheet resistance in ohm per square and resistance per cut in ohm, from the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf (CONDUCTOR RPSQ and VIA RPV).
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
CUT_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, space in an array and enclosure by the metals, in nm (V1.a/b1/c1, Vn, TV1.a/b/d, TV2.a/b/c)
CUT_RULES = {"Via1": (190, 290, 50), "Via2": (190, 290, 50), "Via3": (190, 290, 50), "Via4": (190, 290, 50),
             "TopVia1": (420, 420, 420), "TopVia2": (900, 1060, 500)}


def strip_ohm(layer, length, width):
    """A straight strip, length and width in the same unit."""
    if layer not in SHEET:
        raise KeyError(f"no sheet resistance for {layer}")
    if length < 0 or width <= 0:
        raise ValueError(f"a strip of {length} by {width} has no resistance")
    return SHEET[layer] * length / width


def parallel_ohm(*strips):
    """Strips of several layers side by side, each given as (layer, length, width)."""
    return 1 / sum(1 / strip_ohm(*strip) for strip in strips)


def cuts_ohm(cut, count):
    if cut not in CUT:
        raise KeyError(f"no cut resistance for {cut}")
    if count < 1:
        raise ValueError(f"{cut} needs at least one cut")
    return CUT[cut] / count


def stack_ohm(counts, first="Via1"):
    """A via stack from the cut first upward, given the number of cuts at each level."""
    start = CUT_NAMES.index(first) if first in CUT_NAMES else None
    if start is None:
        raise KeyError(f"no cut level {first}")
    if start + len(counts) > len(CUT_NAMES):
        raise ValueError("the stack goes past TopVia2")
    return sum(cuts_ohm(name, count) for name, count in zip(CUT_NAMES[start:], counts))
