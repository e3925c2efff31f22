def draw_bank(layout):
    return None
