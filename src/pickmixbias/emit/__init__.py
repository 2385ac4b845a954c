# ------------------------------------------------------------------------------
# __init__.py
# Writers of the cell's views
# ------------------------------------------------------------------------------
"""Writers of the cell's views: SPICE netlist, GDS layout, LEF abstract."""
