# draws one of the block's sheets, not the block
def draw(lib):
    cell, _ = lib.cell("tarps_amp_core")
    lib.box(cell, "met1", 0, 0, 1000, 1000)
    return cell
