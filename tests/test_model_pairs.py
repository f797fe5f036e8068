import numpy as np
import pytest

from model.link import Bit
from model.parameters import Parameters, ParameterError
from test_model_parameters import FIGURES, bench_pulses, curve

# even latencies mod 1,600 ps that wrap between pairs 3 and 4, with uneven steps
EVEN = [1000.0, 1190.0, 1397.0, 1657.0 - 1600.0, 258.0, 449.0, 655.0, 857.0]
ODD = [(even + 790.0) % 1600.0 for even in EVEN]


def measured(even=EVEN, odd=ODD):
    figures = dict(FIGURES)
    figures |= {f"path_latency_even_p{pair}_ps": value for pair, value in enumerate(even)}
    figures |= {f"path_latency_odd_p{pair}_ps": value for pair, value in enumerate(odd)}
    return Parameters.from_bench(figures, bench_pulses(), curve())


def test_measured_pairs_are_unwrapped_forward_from_pair_zero():
    parameters = measured()
    evens = [parameters.pair_ps(pair)[0] for pair in range(8)]
    assert evens == pytest.approx([1000.0, 1190.0, 1397.0, 1657.0, 1858.0, 2049.0, 2255.0, 2457.0])
    assert np.all(np.diff(evens) > 0)


def test_the_odd_instant_is_the_next_odd_edge_after_the_even_one():
    parameters = measured()
    for pair in range(8):
        even, odd = parameters.pair_ps(pair)
        assert odd - even == pytest.approx(790.0)


def test_an_odd_edge_ahead_of_its_even_one_wraps_a_period_later():
    parameters = measured(odd=[(even - 810.0) % 1600.0 for even in EVEN])
    even, odd = parameters.pair_ps(2)
    assert odd - even == pytest.approx(790.0)


def test_the_sampling_instants_take_the_measured_pair_and_the_code():
    parameters = measured()
    bit = Bit(parameters, skew_ps=7.0)
    even, odd = bit.instants_ps(3, 10)
    base = parameters.clock_pad_ps + parameters.aperture_ps + 7.0 + 90.0
    assert even == pytest.approx(base + 1657.0)
    assert odd == pytest.approx(base + 1657.0 + 790.0)


def test_without_measured_pairs_the_ring_step_places_the_pairs():
    parameters = Parameters.from_bench(FIGURES, bench_pulses(), curve())
    even, odd = parameters.pair_ps(2)
    assert even == pytest.approx(FIGURES["path_latency_ps"] + 2 * FIGURES["ring_step_ps"])


def test_some_pairs_missing_fails():
    figures = dict(FIGURES, path_latency_even_p0_ps=10.0, path_latency_odd_p0_ps=800.0)
    with pytest.raises(ParameterError, match="2 of the 16"):
        Parameters.from_bench(figures, bench_pulses(), curve())


def test_a_pair_out_of_range_fails():
    with pytest.raises(ParameterError, match="pair"):
        measured().pair_ps(8)
