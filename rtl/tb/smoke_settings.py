"""KEY=VALUE arguments of the co-simulation smoke checks."""


def parse(arguments, names, error):
    """The arguments as numbers, every one of names given exactly once (VDD in volts, the rest integers)."""
    values = {}
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key not in names or key in values or not value:
            raise error(f"bad argument {argument!r}; give {', '.join(f'{name}=' for name in names)}")
        try:
            values[key] = float(value) if key == "VDD" else int(value)
        except ValueError:
            raise error(f"bad argument {argument!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"missing {', '.join(missing)}")
    return values
