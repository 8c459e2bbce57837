import pytest

from crossring_tvfit.study.linearity import Scores
from crossring_tvfit.study.selection import TIE, normalised_sum, select


def picks(scores: dict[str, tuple[float, float]]) -> dict[str, str]:
    selection = select({name: Scores(*values) for name, values in scores.items()})
    return {role: pick.candidate for role, pick in selection.picks.items()}


BASE = {"nand2_1_n11_f1": (5.0, 5.0), "nor3_1_n11_f1": (6.0, 6.0), "o21ai_2_n11_f1": (7.0, 7.0),
        "a21oi_1_n11_f1": (8.0, 8.0)}


@pytest.mark.parametrize("first, second", [((1.0, 9.0), (2.0, 9.0)), ((2.0, 9.0), (1.0, 9.0))])
def test_ro1_lowest_voltage_score_in_both_orders(first, second):
    chosen = picks({**BASE, "mux2i_1_n11_f1": first, "a21oi_1_n21_f1": second})["RO1"]

    assert chosen == ("mux2i_1_n11_f1" if first[0] < second[0] else "a21oi_1_n21_f1")


@pytest.mark.parametrize("first, second", [((9.0, 1.0), (9.0, 2.0)), ((9.0, 2.0), (9.0, 1.0))])
def test_ro2_lowest_temperature_score_in_both_orders(first, second):
    chosen = picks({**BASE, "mux2i_1_n11_f1": first, "o21ai_2_n21_f1": second})

    assert chosen["RO1"] == "nand2_1_n11_f1"
    assert chosen["RO2"] == ("mux2i_1_n11_f1" if first[1] < second[1] else "o21ai_2_n21_f1")


@pytest.mark.parametrize("first, second", [((5.5, 5.4), (5.6, 5.6)), ((5.6, 5.6), (5.5, 5.4))])
def test_ro3_lowest_normalised_sum_in_both_orders(first, second):
    scores = {"nand2_1_n11_f1": (1.0, 10.0), "nor3_1_n11_f1": (10.0, 1.0), "o21ai_2_n11_f1": first,
              "mux2i_1_n11_f1": second}
    chosen = picks(scores)

    assert chosen["RO1"] == "nand2_1_n11_f1" and chosen["RO2"] == "nor3_1_n11_f1"
    assert chosen["RO3"] == ("o21ai_2_n11_f1" if first < second else "mux2i_1_n11_f1")


def test_ro2_skips_the_gate_type_of_ro1():
    # nand2_4 is the same logic function as nand2_1, so its low temperature score does not count
    scores = {"nand2_1_n11_f1": (1.0, 9.0), "nand2_4_n11_f1": (3.0, 0.5), "nand2_1_n21_f1": (2.0, 0.7),
              "nor3_1_n11_f1": (4.0, 2.0), "mux2i_1_n11_f1": (5.0, 3.0)}
    selection = select({name: Scores(*values) for name, values in scores.items()})

    assert selection.picks["RO2"].candidate == "nor3_1_n11_f1"
    assert selection.picks["RO2"].skipped == ["nand2_1_n11_f1", "nand2_4_n11_f1", "nand2_1_n21_f1"]


def test_ro3_skips_the_gate_types_of_ro1_and_ro2():
    scores = {"nand2_1_n11_f1": (1.0, 9.0), "nor3_1_n11_f1": (9.0, 1.0), "nand2_4_n11_f1": (1.1, 1.1),
              "nor3_1_n21_f1": (1.2, 1.2), "a21oi_1_n11_f1": (5.0, 5.0), "mux2i_1_n11_f1": (6.0, 6.0)}
    selection = select({name: Scores(*values) for name, values in scores.items()})

    assert selection.picks["RO3"].candidate == "a21oi_1_n11_f1"
    assert set(selection.picks["RO3"].skipped) == {"nand2_1_n11_f1", "nor3_1_n11_f1", "nand2_4_n11_f1",
                                                   "nor3_1_n21_f1"}


def test_normalised_sum_by_hand():
    # largest voltage score 4 and largest temperature score 8
    sums = normalised_sum({"a": Scores(1.0, 8.0), "b": Scores(2.0, 2.0), "c": Scores(4.0, 1.0)})

    assert sums == pytest.approx({"a": 1.25, "b": 0.75, "c": 1.125}, rel=1e-12)


def test_normalised_sum_of_zero_scores():
    sums = normalised_sum({"a": Scores(0.0, 2.0), "b": Scores(0.0, 1.0)})

    assert sums == pytest.approx({"a": 1.0, "b": 0.5}, rel=1e-12)


@pytest.mark.parametrize("lower_temperature", ["mux2i_1_n11_f1", "a21oi_1_n21_f1"])
def test_ro1_tie_goes_to_the_temperature_score(lower_temperature):
    other = "a21oi_1_n21_f1" if lower_temperature == "mux2i_1_n11_f1" else "mux2i_1_n11_f1"
    chosen = picks({**BASE, lower_temperature: (1.0, 3.0), other: (1.0, 4.0)})

    assert chosen["RO1"] == lower_temperature


def test_ro1_within_the_tie_limit_goes_to_the_temperature_score():
    chosen = picks({**BASE, "mux2i_1_n11_f1": (1.0, 4.0), "a21oi_1_n21_f1": (1.0 * (1 + 0.5 * TIE), 3.0)})

    assert chosen["RO1"] == "a21oi_1_n21_f1"


def test_ro1_just_past_the_tie_limit_is_not_a_tie():
    chosen = picks({**BASE, "mux2i_1_n11_f1": (1.0, 4.0), "a21oi_1_n21_f1": (1.0 * (1 + 2 * TIE), 3.0)})

    assert chosen["RO1"] == "mux2i_1_n11_f1"


def test_full_tie_goes_to_the_name():
    selection = select({name: Scores(1.0, 1.0) for name in ("nor3_1_n11_f1", "mux2i_1_n11_f1", "a21oi_1_n11_f1")})

    assert selection.picks["RO1"].candidate == "a21oi_1_n11_f1"
    assert selection.picks["RO2"].candidate == "mux2i_1_n11_f1"
    assert selection.picks["RO3"].candidate == "nor3_1_n11_f1"
    assert "taken by name" in selection.picks["RO1"].reason()


@pytest.mark.parametrize("order", [1, -1])
def test_tie_on_both_scores_goes_to_the_name_in_either_order(order):
    # a21oi_1_n11_f1 is higher on both scores, but within 1e-9, so the name settles RO1 whatever the order
    tied = [("nor3_1_n11_f1", (1.0, 2.0)), ("a21oi_1_n11_f1", (1.0 * (1 + 0.5 * TIE), 2.0 * (1 + 0.5 * TIE)))]
    selection = select({name: Scores(*values) for name, values in [*tied[::order], ("mux2i_1_n11_f1", (3.0, 3.0))]})

    assert selection.picks["RO1"].candidate == "a21oi_1_n11_f1"
    assert selection.picks["RO1"].ties == [
        "a21oi_1_n11_f1, nor3_1_n11_f1 tied on the voltage score within 1e-09 relative",
        "a21oi_1_n11_f1, nor3_1_n11_f1 tied on the temperature score within 1e-09 relative",
        "a21oi_1_n11_f1 taken by name"]


@pytest.mark.parametrize("lower_voltage", ["mux2i_1_n11_f1", "o21ai_2_n21_f1"])
def test_ro2_tie_goes_to_the_voltage_score(lower_voltage):
    other = "o21ai_2_n21_f1" if lower_voltage == "mux2i_1_n11_f1" else "mux2i_1_n11_f1"
    chosen = picks({**BASE, lower_voltage: (6.0, 1.0), other: (7.0, 1.0)})

    assert chosen["RO2"] == lower_voltage


@pytest.mark.parametrize("lower_voltage", ["o21ai_2_n11_f1", "mux2i_1_n11_f1"])
def test_ro3_tie_goes_to_the_voltage_score(lower_voltage):
    # both sum to 1.1 over the largest scores of 10
    other = "mux2i_1_n11_f1" if lower_voltage == "o21ai_2_n11_f1" else "o21ai_2_n11_f1"
    scores = {"nand2_1_n11_f1": (1.0, 10.0), "nor3_1_n11_f1": (10.0, 1.0), lower_voltage: (5.0, 6.0),
              other: (6.0, 5.0)}

    assert picks(scores)["RO3"] == lower_voltage


def test_one_gate_type_selects_only_ro1():
    selection = select({"nand2_1_n11_f1": Scores(2.0, 1.0), "nand2_4_n11_f1": Scores(1.0, 2.0)})

    assert selection.picks["RO1"].candidate == "nand2_4_n11_f1"
    assert not selection.complete
    assert any("RO2: no candidate has another gate type" in problem for problem in selection.problems)


def test_two_gate_types_leave_ro3_empty():
    selection = select({"nand2_1_n11_f1": Scores(1.0, 2.0), "nor3_1_n11_f1": Scores(2.0, 1.0),
                        "nand2_4_n21_f1": Scores(3.0, 3.0)})

    assert list(selection.picks) == ["RO1", "RO2"]
    assert any(problem.startswith("RO3: no candidate") for problem in selection.problems)


def test_empty_menu_fails():
    with pytest.raises(ValueError, match="no candidate"):
        select({})


def test_reason_names_score_beaten_and_skipped():
    scores = {"nand2_1_n11_f1": (1.0, 9.0), "nand2_4_n11_f1": (3.0, 0.5), "nor3_1_n11_f1": (4.0, 2.0),
              "mux2i_1_n11_f1": (5.0, 3.0)}
    reason = select({name: Scores(*values) for name, values in scores.items()}).picks["RO2"].reason()

    assert reason.startswith("RO2 nor3_1_n11_f1: lowest temperature score 2 C^2")
    assert "beat mux2i_1_n11_f1 (3)" in reason
    assert "skipped for gate type nand2_1_n11_f1, nand2_4_n11_f1" in reason
