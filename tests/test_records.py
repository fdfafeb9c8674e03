import pytest

from nictherm import measure, model, records


def test_polynomial_through_three_points():
    points = [(-40, 1600.0), (27, 0.0), (105, 5.0)]
    for temp, value in points:
        assert records.through_points(points, temp) == pytest.approx(value)
    parabola = [(temp, 2 * temp * temp - 3 * temp + 1) for temp in (-40, 27, 105)]
    assert records.through_points(parabola, 70) == pytest.approx(2 * 4900 - 210 + 1)


def test_interpolated_refuses_unequal_tables():
    tables = {temp: {"cap_a": 1.0 + 1e-3 * temp ** 3, "vh": 0.9} for temp in records.BENCH_TEMPS_C}
    assert records.interpolated(tables, 0)["vh"] == pytest.approx(0.9)
    assert records.interpolated(tables, 80)["cap_a"] == pytest.approx(1.0 + 512.0)
    del tables[105]["vh"]
    with pytest.raises(measure.MeasurementError):
        records.interpolated(tables, 0)


def test_fit_errors_are_zero_at_the_fit_points_and_signed_between():
    codes = {-40: -160, 27: 0, 105: 180}
    errors, slope = records.fit_errors_c(codes)
    assert slope == pytest.approx(145 / 340)
    assert errors[-40] == pytest.approx(0) and errors[105] == pytest.approx(0)
    # the line through the ends gives -40 + 160 * 145 / 340 = 28.24 C at code 0
    assert errors[27] == pytest.approx(28.235 - 27, abs=1e-3)
    low, _ = records.fit_errors_c({-40: -160, 27: 20, 105: 180})
    assert low[27] > errors[27]


def test_sample_figures_need_every_figure(tmp_path):
    folder = tmp_path / "tt_sample_3"
    folder.mkdir()
    lines = ["offset_before_units = -8.4", "offset_before_c = -1.5", "model_trim_sample = 23",
             "residual_27_c = -0.0128", "residual_c = 0.0235"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    assert records.sample_figures(folder)["residual_c"] == pytest.approx(0.0235)
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasurementError):
        records.sample_figures(folder)
    (folder / "command.log").write_text("\n".join(lines[:-1] + ["residual_c = 0.02x"]) + "\n")
    with pytest.raises(measure.MeasurementError):
        records.sample_figures(folder)


def test_write_section_replaces_between_markers(tmp_path):
    rst = tmp_path / "record.rst"
    rst.write_text("Title\n\n.. curve\nold\n.. end\nafter\n")
    records.write_section(rst, "curve", ["new"])
    assert rst.read_text() == "Title\n\n.. curve\n\nnew\n\n.. end\nafter\n"
    with pytest.raises(measure.MeasurementError):
        records.write_section(rst, "mismatch", ["x"])


def test_search_trace_needs_nine_conversions_in_order():
    lines = [f"conversion fine = {fine} cal = 1 sign = {sign} pulse_ns = {pulse}"
             for fine, sign, pulse in ((32, 0, -0.8), (32, 0, -0.8), (16, 1, 114.1), (24, 1, 57.1), (28, 1, 28.2),
                                       (30, 1, 13.7), (31, 1, 6.5), (31, 1, 6.5))]
    lines.append("conversion fine = 31 cal = 0 sign = 1 pulse_ns = 5.4")
    steps = model.search_trace("\n".join(lines))
    assert [step[0] for step in steps][:3] == [32, 32, 16]
    assert steps[0][2] is False and steps[2][2] is True and steps[8][1] is False
    assert steps[0][3] < 0 < steps[2][3]
    with pytest.raises(measure.MeasurementError):
        model.search_trace("\n".join(lines[:-1]))
    with pytest.raises(measure.MeasurementError):
        model.search_trace("\n".join(lines).replace("pulse_ns = 5.4", "pulse_ns = 5.4.1"))
