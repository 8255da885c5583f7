import numpy as np
import pytest

from benches.psrr_post import source_drain_mv


def vectors(inner, separator):
    found = {"v(vdd)": 1.08, "v(out)": 0.55}
    found.update({f"v(xdut.xc.xo{separator}{name})": value for name, value in inner.items()})
    return {key: np.array([value]) for key, value in found.items()}


@pytest.mark.parametrize("separator", [".", "_"])
def test_source_drain_of_each_device(separator):
    values = source_drain_mv(vectors({"p3": 0.83, "d1": 0.64, "p4": 0.82}, separator))
    assert values["m3"] == pytest.approx(250.0)
    assert values["m3c"] == pytest.approx(190.0)
    assert values["m4"] == pytest.approx(260.0)
    assert values["m4c"] == pytest.approx(270.0)


def test_swapped_nodes_give_negative_voltages():
    values = source_drain_mv(vectors({"p3": 0.64, "d1": 0.83, "p4": 0.82}, "."))
    assert values["m3c"] == pytest.approx(-190.0)
    assert values["m3"] == pytest.approx(440.0)


def test_missing_node_fails():
    with pytest.raises(ValueError, match="p4"):
        source_drain_mv(vectors({"p3": 0.83, "d1": 0.64}, "."))


def test_node_in_both_namings_fails():
    both = vectors({"p3": 0.83, "d1": 0.64, "p4": 0.82}, ".")
    both.update(vectors({"p3": 0.83}, "_"))
    with pytest.raises(ValueError, match="p3"):
        source_drain_mv(both)
