import hashlib
import json


def geometry_digest(path):
    """First 16 hex digits of the sha256 of a path's rects and ports as canonical JSON."""
    geometry = {"rects": path["rects"], "ports": path["ports"]}
    text = json.dumps(geometry, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()[:16]
