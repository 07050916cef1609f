def primitive_script(primitive, magdir):
    raise NotImplementedError(f"{primitive.kind} layout is not written yet")
