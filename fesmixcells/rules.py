"""SKY130 layout rule values in nanometres, keyed by their names in the SkyWater periphery rules."""

GRID = 5

RULES = {
    "difftap.1": 150,
    "difftap.2": 420,
    "difftap.3": 270,
    "difftap.8": 180,
    "difftap.9": 340,
    "difftap.10": 180,
    "difftap.11": 130,
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,
    "poly.7": 250,
    "poly.8": 130,
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,
    "licon.8": 50,
    "licon.8a": 80,
    "licon.11": 55,
    "licon.14": 190,
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "via2.1a": 200,
    "via2.4": 40,
    "m3.1": 300,
    "m3.2": 300,
    "nwell.1": 840,
    "nwell.2a": 1270,
    "nwell.5": 400,
    "nwell.6": 1030,
    "nwell.7": 4500,
    "dnwell.2": 3000,
    "dnwell.3": 6300,
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no layout rule named {name!r}") from None
