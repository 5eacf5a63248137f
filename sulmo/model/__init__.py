# ==============================================================================
# __init__.py                  Loop model of Sulmo-Clock
# ==============================================================================
from sulmo.model.parameters import Band, LoopParameters, ModelError

__all__ = ["Band", "LoopParameters", "ModelError"]
