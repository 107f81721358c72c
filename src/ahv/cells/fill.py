"""One-site filler"""

from ahv.layout.cell import CellLayout


def build():
    """Draw ahv_fill_1: rails, wells and implants only."""
    cell = CellLayout("ahv_fill_1", 1)
    cell.frame()
    cell.implants()
    return cell
