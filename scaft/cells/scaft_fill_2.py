SITES = 2


def draw(cell):
    cell.frame()
