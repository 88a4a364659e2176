# =============================================================================
# __init__.py : layout checks run on written GDS
# =============================================================================

from .centroid import Result, check_centroids
from .ring import check_rings
