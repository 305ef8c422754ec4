SITES = 4


def draw(cell):
    cell.frame()
