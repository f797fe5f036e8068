import sys

from . import eye, link
from .parameters import Parameters


def main():
    """The nominal set's figures at the true eye centre and the crossing level, where a trained bit 0 should sit."""
    parameters = Parameters.nominal()
    bit = link.Bit(parameters)
    point = bit.centre_absolute_ps()
    threshold = bit.crossing_mv(0)
    found = {"point_ps": point % parameters.ui_ps, "threshold_mv": threshold}
    found |= eye.estimates(parameters, point, threshold)
    for line in eye.report(parameters, found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
