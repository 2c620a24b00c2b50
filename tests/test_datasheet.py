"""Datasheet tables and curves"""

import numpy as np
import pytest

from sartools.datasheet import (DatasheetError, fill, performance_table, read_codes, read_table, read_trim,
                                read_values, spectrum_db)

VALUES = """row,where,value,unit,netlist
enob,tt,9.5679,bits,schematic
enob,ff_hot,9.2149,bits,schematic
offset_trimmed,tt sample 1,0.4688,mV,schematic
offset_trimmed,tt sample 2,1.2812,mV,schematic
"""
FIGURES = {
    "enob": ("sine.enob", "Sine-fit ENOB", {"min": 8.5}),
    "offset_trimmed": ("trim.offset_after_mv", "Offset after trim", {"max": 1.95}),
    "bridge_dnl": ("model.rollover_dnl_lsb", "Rollover DNL", {"max": 0.5}),
}


def test_a_full_scale_sine_reads_zero_dbfs_at_its_bin():
    codes = 512 + 512 * np.sin(2 * np.pi * 15 * np.arange(32) / 32)
    bins, power = spectrum_db(codes)
    assert bins[np.argmax(power)] == 15
    assert power.max() == pytest.approx(0.0, abs=0.01)
    half = 512 + 256 * np.sin(2 * np.pi * 3 * np.arange(32) / 32)
    assert spectrum_db(half)[1].max() == pytest.approx(-6.02, abs=0.01)


def test_the_table_puts_corners_and_samples_in_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    table = performance_table(read_values(path), FIGURES).splitlines()
    assert len(table) == 4
    assert "| 9.568 |  |  | 9.215 |" in table[2]
    assert "0.4688 to 1.281 (2)" in table[3]
    assert table[2].endswith("| transistors, extracted DAC |")


@pytest.mark.parametrize("text", ["", "row,where\nenob,tt\n", VALUES + "enob,ss_cold,nan?,bits,schematic\n"])
def test_a_broken_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_codes_and_trim_logs_are_read(tmp_path):
    log = tmp_path / "spec" / "sine" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("sine bench\ncodes: 1 2 3 1000\nenob = 9\n")
    assert list(read_codes(log)) == [1, 2, 3, 1000]
    log.write_text("codes: 1 2\ncodes: 3 4\n")
    with pytest.raises(DatasheetError):
        read_codes(log)

    for seed, (before, after) in zip([2, 10], [(-4.03, -0.47), (9.16, 1.28)]):
        trim = tmp_path / "spec" / "trim" / f"tt_sample_{seed}" / "command.log"
        trim.parent.mkdir(parents=True)
        trim.write_text(f"offset_before_mv = {before}\noffset_after_mv = {abs(after)}\noffset_after_signed_mv = {after}\n")
    assert read_trim(tmp_path).tolist() == [[-4.03, -0.47], [9.16, 1.28]]
    trim.write_text("offset_before_mv = 1\n")
    with pytest.raises(DatasheetError):
        read_trim(tmp_path)


def test_tables_need_their_columns(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency gain\n 1 50\n 10 49\n")
    assert read_table(path, ["gain"])["gain"].tolist() == [50, 49]
    with pytest.raises(DatasheetError):
        read_table(path, ["phase"])
    path.write_text(" frequency gain\n 1 fifty\n")
    with pytest.raises(DatasheetError):
        read_table(path, ["gain"])


def test_every_marker_is_filled():
    assert fill("a @RUN@ b", {"RUN": "run 1"}) == "a run 1 b"
    with pytest.raises(DatasheetError):
        fill("a @RUN@ @TABLE@", {"RUN": "x"})
    with pytest.raises(DatasheetError):
        fill("a", {"RUN": "x"})


def test_the_plots_are_drawn_from_a_run_and_model_records(tmp_path):
    run, model = tmp_path / "run", tmp_path / "model"
    codes = np.round(512 + 400 * np.sin(2 * np.pi * 15 * np.arange(32) / 32)).astype(int)
    sine = run / "spec" / "sine" / "tt" / "command.log"
    sine.parent.mkdir(parents=True)
    sine.write_text("codes: " + " ".join(str(code) for code in codes) + "\n")
    trim = run / "spec" / "trim" / "tt_sample_1" / "command.log"
    trim.parent.mkdir(parents=True)
    trim.write_text("offset_before_mv = 3.2\noffset_after_signed_mv = 0.4\n")
    loop = run / "spec" / "vcm" / "tt" / "vcm_loop.dat"
    loop.parent.mkdir(parents=True)
    loop.write_text(" frequency gain_sample margin_sample gain_convert margin_convert\n"
                    " 1 51 180 51 180\n 1e6 20 120 21 118\n 1e8 -20 60 -19 61\n")
    model.mkdir()
    (model / "spectrum.csv").write_text("# model\nbin,frequency_hz,power_dbfs\n1,1e3,-110\n2,2e3,-2\n3,3e3,-100\n")
    (model / "dnl_inl.csv").write_text("# model\ncode,transition_v,dnl_lsb,inl_lsb\n0,,,\n1,-0.99,0.1,0.0\n2,-0.98,-0.2,0.1\n")

    from sartools.datasheet import plot_all
    written = plot_all(run, model, tmp_path / "plots")
    assert len(written) == 5
    assert all(path.stat().st_size > 1000 for path in written.values())


def test_the_offset_mode_row_is_transistors_alone_and_the_agreement_row_is_not(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,source\n"
                    "tm_offset_agreement,tt,0.5,LSB,extracted\n"
                    "model_agreement,tt,0.12,bits,extracted\n")
    figures = {
        "tm_offset_agreement": ("zero.code_delta_lsb", "Offset-mode code", {"max": 1}),
        "model_agreement": ("sine.enob_delta_bits", "Model against transistors", {"max": 0.3}),
    }
    table = performance_table(read_values(path), figures).splitlines()
    assert table[2].endswith("| transistors, extracted DAC |")
    assert table[3].endswith("| model against transistors, extracted DAC |")
