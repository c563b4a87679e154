import klayout.db as db

DBU = 0.001
GRID = 0.005


def nm(microns):
    return int(round(microns / DBU))


def box(left, bottom, right, top):
    return db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
