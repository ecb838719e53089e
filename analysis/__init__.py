# Gearbox charge-flow analysis

from .model import AnalysisError, Choice, best_ratio, gear, ratio_table
from .topology import TopologyError, charge_flows

__all__ = ["AnalysisError", "Choice", "TopologyError", "best_ratio", "charge_flows", "gear", "ratio_table"]
