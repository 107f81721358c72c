"""Layout technology: layers, templates, grids and GDS export."""
