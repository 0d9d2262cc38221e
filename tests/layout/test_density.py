import pytest

from conftest import CASES
from usvar.layout.density import LAYERS, main, read, summed
from usvar.measure.records import MeasurementError

TEXT = (CASES / "density_cmfb.out").read_text()


def cell(text, count=1, name="usvar_cmfb"):
    return {"name": name, "count": count, **read(text)}


def test_one_run_of_the_deck():
    found = read(TEXT)
    assert found["area"] == pytest.approx(5498.5154)
    assert set(found["layers"]) == set(LAYERS)
    assert found["layers"]["Activ"] == {"density": pytest.approx(0.2718), "min": 0.35, "max": 0.55}
    assert found["layers"]["GatPoly"]["max"] is None
    assert found["layers"]["LBE"]["min"] is None


def test_the_sum_weights_each_cell_by_area_and_count():
    # a cell four times the area at 50% Activ, and the first one counted twice
    larger = TEXT.replace("5498.515399999999", "21994.0616").replace("Density % = 27.18%", "Density % = 50.00%")
    total = summed([cell(TEXT, 2), cell(larger)])
    assert total["area"] == pytest.approx(6 * 5498.5154)
    assert total["layers"]["Activ"]["density"] == pytest.approx((2 * 0.2718 + 4 * 0.5) / 6)
    assert total["layers"]["Activ"]["min"] == 0.35
    once = summed([cell(TEXT), cell(larger)])
    assert once["layers"]["Activ"]["density"] == pytest.approx((0.2718 + 4 * 0.5) / 5)


def record(tmp_path, texts):
    paths = []
    for index, text in enumerate(texts):
        path = tmp_path / f"cell{index}.out"
        path.write_text(text)
        paths.append(f"cell{index}:2:{path}")
    return paths


def with_densities(text, **percent):
    """The run with the given layers' densities replaced."""
    lines = []
    for line in text.splitlines():
        for layer, value in percent.items():
            if f" {layer} " in f" {line} " and "Density % =" in line:
                head, tail = line.split("Density % =")
                line = f"{head}Density % = {value:5.2f}%  [{tail.split('[', 1)[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


FILLED = with_densities(TEXT, Activ=40, GatPoly=16, Metal1=40, Metal2=40, Metal3=40, Metal4=40, Metal5=40,
                        TopMetal2=30)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_sum_under_a_minimum_fails_in_either_order(order, tmp_path, capsys):
    assert main(record(tmp_path, [FILLED, FILLED])) == 0
    assert "sum Activ: 40.00%, minimum 35% met" in capsys.readouterr().out
    # two cells of one area at 40% and 28% of Activ sum to 34%, 1% of 21,994 um2 short
    texts = [FILLED, with_densities(FILLED, Activ=28)]
    assert main(record(tmp_path, [texts[i] for i in order])) == 1
    out = capsys.readouterr().out
    assert "sum Activ: 34.00%, minimum 35% missed by 220 um2" in out


def test_a_maximum_is_printed_but_left_to_the_macro(tmp_path, capsys):
    text = with_densities(FILLED, Metal5=66)
    assert main(record(tmp_path, [text])) == 0
    assert "sum Metal5: 66.00%, minimum 35% met, maximum 60% exceeded (judged over the macro)" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    TEXT.replace("Total area of the design is 5498.515399999999 um^2.", ""),
    TEXT.replace("Metal3     Density % = 18.91%  [Min = 35.00%,  Max = 60.00%]\n", ""),
    TEXT.replace("Density % = 18.91%", "Density % = many"),
    TEXT + TEXT.splitlines()[-1] + "\n",
    "",
])
def test_a_missing_or_garbled_run_fails(text, tmp_path):
    with pytest.raises(MeasurementError):
        read(text)
    assert main(record(tmp_path, [text])) == 2


def test_runs_that_disagree_on_the_limits_or_a_missing_file_fail(tmp_path):
    other = TEXT.replace("[Min = 35.00%,  Max = 55.00%]", "[Min = 30.00%,  Max = 55.00%]")
    with pytest.raises(MeasurementError):
        summed([cell(TEXT), cell(other)])
    assert main([f"usvar_ota:2:{tmp_path / 'missing.out'}"]) == 2
    with pytest.raises(SystemExit):
        main([str(CASES / "density_cmfb.out")])
