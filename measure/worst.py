import numpy as np

SENSES = {"max": np.argmax, "min": np.argmin}


def pick(values, sense):
    """Worst (label, value) of a dict of numbers or lists; sense "max" means largest is worst."""
    if sense not in SENSES:
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise ValueError("no values to pick from")

    worst = {}
    for label, value in values.items():
        numbers = np.asarray(value, float).ravel()
        if numbers.size == 0:
            raise ValueError(f"{label}: no values")
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"{label}: non-finite value in {value}")
        worst[label] = numbers[SENSES[sense](numbers)]

    labels = list(worst)
    label = labels[SENSES[sense](list(worst.values()))]
    return label, float(worst[label])
