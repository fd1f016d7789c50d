def name():
    from looped import first

    return first.__name__
