SITES = 1


def draw(cell):
    cell.frame()
