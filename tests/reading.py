# Test reading helpers

import math

import pytest


def fail_if(condition, message):
    if condition:
        pytest.fail(message, pytrace=False)


def read_number(text, what):
    try:
        value = float(text)
    except ValueError:
        pytest.fail(f"{what} {text} is not a number", pytrace=False)
    fail_if(not math.isfinite(value), f"{what} {text} is not finite")
    return value
