# Deck templates

import re
from importlib import resources

PLACEHOLDER = re.compile(r"@([a-z_0-9]+)@")


def template(name: str) -> str:
    return resources.files("ivory_span.spice.decks").joinpath(name).read_text()


def render(text: str, **fields) -> str:
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(fields)
    unused = set(fields) - wanted
    if missing or unused:
        raise KeyError(f"deck template fields: missing {sorted(missing)}, unknown {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(fields[match.group(1)]), text)


def number(value: float) -> str:
    return f"{value:.6g}"
