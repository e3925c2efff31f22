def draw_var(layout):
    return None
