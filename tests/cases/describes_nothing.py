"""A generator whose describe() returns no cell, for the drawn check."""


def describe():
    return None
