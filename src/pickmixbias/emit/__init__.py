"""Writers of the cell's views: SPICE netlist, GDS layout, LEF abstract."""
