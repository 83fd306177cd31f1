"""What signoff hands a command bench."""

import os


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: {name} is not set; this bench runs under signoff")
    return value
