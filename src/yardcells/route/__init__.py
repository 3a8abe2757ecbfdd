"""Grid router of a stick: the graph (graph.py) and the negotiated search (search.py)."""

from .graph import GraphError, build
from .search import Route, SearchError, alone, clashes, route

__all__ = ["GraphError", "Route", "SearchError", "alone", "build", "clashes", "route"]
