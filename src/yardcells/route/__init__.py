"""Grid router of a stick: the graph (graph.py), the negotiated search (search.py), the pin search (pins.py)
and the routing of a cell over its ranked sticks (cell.py)."""

from .graph import GraphError, build
from .search import Route, SearchError, alone, clashes, route

__all__ = ["GraphError", "Route", "SearchError", "alone", "build", "clashes", "route"]
