import importlib

POST = {}
AREAS = ("channel", "transmit", "receive", "clocking", "timing", "pulse")


def post(deck):
    """Registers a function that turns one deck's raw figures and files into the figures that it prints."""
    def register(function):
        POST[deck] = function
        return function
    return register


for area in AREAS:
    importlib.import_module(f"apulse.post_{area}")
