RAILS, OWN = "rail to rail", "own swing"


def rank(figures):
    """Ranks by toggle rate, fastest first; FIGURES maps a rival to (rate in Hz or None, greater-than flag).

    A rate given as greater than the upper bound ranks above every found rate, no rate ranks last, and equal
    figures share a rank."""
    def key(item):
        rate, greater = item[1]
        return (rate is not None, bool(greater), rate or 0.0)

    ordered = sorted(figures.items(), key=key, reverse=True)
    ranking, previous, place = [], None, 0
    for index, (name, figure) in enumerate(ordered):
        if key((name, figure)) != previous:
            place, previous = index + 1, key((name, figure))
        ranking.append((place, name))
    return ranking


def ranking_text(ranking):
    return ", ".join(f"{place}. {name}" for place, name in ranking)


def rail_to_rail(toggles):
    """The study's answer at one supply: the rivals with a rail-to-rail toggle rate, ranked, and the others in
    TOGGLES' order. TOGGLES maps a rival to its searches ({"rails": Toggle, "own": Toggle, ...})."""
    found = {cell: (entry["rails"].rate_hz, entry["rails"].greater) for cell, entry in toggles.items()
             if entry["rails"].rate_hz is not None}
    return rank(found), [cell for cell in toggles if cell not in found]


def own_swing(toggles):
    """Every rival ranked by its toggle rate at own swing; a rival without one ranks last."""
    return rank({cell: (entry["own"].rate_hz, entry["own"].greater) for cell, entry in toggles.items()})


def both(toggles):
    """Both lists at one supply, keyed RAILS and OWN; the rail-to-rail one holds the ranked rivals only."""
    return {RAILS: rail_to_rail(toggles)[0], OWN: own_swing(toggles)}
