# ============================================================================
# __init__.py                 primitive cells of the oscillator
# ============================================================================

from .params import CapbankUnit, HbtPair, SIZES, TailMirror, VaractorArray, size

__all__ = ["CapbankUnit", "HbtPair", "SIZES", "TailMirror", "VaractorArray", "size"]
