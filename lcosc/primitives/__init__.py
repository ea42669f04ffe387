# ============================================================================
# __init__.py                 primitive cells of the oscillator
# ============================================================================

from .params import HbtPair, TailMirror, SIZES, size

__all__ = ["HbtPair", "TailMirror", "SIZES", "size"]
