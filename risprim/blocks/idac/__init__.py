# ------------------------------------------------------------------
# __init__.py: blocks of the current-steering IDAC
# ------------------------------------------------------------------

from risprim.blocks.idac.decoder import GateSize, decoder, truth

__all__ = ["GateSize", "decoder", "truth"]
