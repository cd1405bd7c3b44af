"""Column bus ladder tests"""

from pathlib import Path
import shutil

import pytest

from adtally import busload, cdl, cli
from conftest import CASES


def elements(text, prefix):
    return [line.split() for line in text.splitlines() if line.upper().startswith(prefix)]


def released_counts(text):
    counts = []
    for words in elements(text, "X"):
        if busload.DRIVER in words and words[1] == "VSS":
            counts.append(int(words[-1].removeprefix("m=")))
    return counts


def test_one_pixel_has_only_its_own_driver():
    text = busload.netlist(1, own={0})
    assert ".SUBCKT adtally_bus_1_own0 FOOT P0 CLK0 D0 DREL VDD VSS" in text
    drivers = [words for words in elements(text, "X") if busload.DRIVER in words]
    assert [words[0] for words in drivers] == ["XD0"]
    assert released_counts(text) == []


def test_end_pixels_take_the_end_nodes():
    text = busload.netlist(256, own={0, 255})
    assert "XD0 CLK0 D0 n0 VDD VSS" in text
    assert "XD255 CLK255 D255 FOOT VDD VSS" in text


@pytest.mark.parametrize("pixels, sections", [(0, 20), (4, 0)])
def test_empty_line_or_ladder_fails(pixels, sections):
    with pytest.raises(busload.BusError, match="must be a whole number of at least 1"):
        busload.netlist(pixels, sections=sections)


def test_garbled_lef_figure_fails():
    with pytest.raises(busload.BusError, match=r"metal2_garbled.lef: Metal2 RESISTANCE RPERSQ '0.1O3'"):
        busload.netlist(4, lef=CASES / "metal2_garbled.lef")


def test_lef_without_edge_capacitance_fails():
    with pytest.raises(busload.BusError, match="metal2_no_edge.lef: the Metal2 layer has no EDGECAPACITANCE"):
        busload.netlist(4, lef=CASES / "metal2_no_edge.lef")


def test_ladder_totals_match_the_kit_figures():
    # 16 pixels at 55 um: L = 880 um
    # R = 0.103 ohm/sq x 880 um / 0.2 um = 453.2 ohm
    # C = (1.81e-5 pF/um2 x 0.2 um + 2 x 4.47e-5 pF/um) x 880 um = 9.302e-5 x 880 = 0.0818576 pF
    text = busload.netlist(16)
    resistance = sum(cdl.value(words[3]) for words in elements(text, "R"))
    capacitance = sum(cdl.value(words[3]) for words in elements(text, "C"))
    assert resistance == pytest.approx(453.2, rel=1e-5)
    assert capacitance == pytest.approx(0.0818576e-12, rel=1e-5)
    assert len(elements(text, "R")) == 20 and len(elements(text, "C")) == 21


def test_full_line_matches_the_hand_figures():
    # 256 pixels at 55 um: L = 14080 um
    # R = 0.103 x 14080 / 0.2 = 7251.2 ohm, C = 9.302e-5 x 14080 = 1.30972 pF, RC = 9.497 ns
    # The wire alone then adds 0.38 RC = 3.6 ns at 50 % and 1.0 RC = 9.5 ns at 90 %.
    text = busload.netlist(256)
    resistance = sum(cdl.value(words[3]) for words in elements(text, "R"))
    capacitance = sum(cdl.value(words[3]) for words in elements(text, "C"))
    print(f"256-pixel line: {resistance:.1f} ohm, {capacitance * 1e12:.5f} pF, "
          f"RC {resistance * capacitance * 1e9:.3f} ns")
    assert resistance == pytest.approx(7251.2, rel=1e-5)
    assert capacitance == pytest.approx(1.30972e-12, rel=1e-5)
    assert 0.38 * resistance * capacitance == pytest.approx(3.6e-9, rel=0.01)


@pytest.mark.parametrize("lumped", [True, False])
def test_released_counts_add_up(lumped):
    text = busload.netlist(256, own={0, 5}, lumped=lumped)
    counts = released_counts(text)
    assert sum(counts) == 256 - 2
    if lumped:
        assert len(counts) <= 21
    else:
        assert set(counts) == {1}


def test_pixel_out_of_range_fails():
    with pytest.raises(busload.BusError, match="own pixel 16 is outside the line"):
        busload.netlist(16, own={3, 16})


def test_blocks_round_trip(tmp_path):
    deck = Path(shutil.copy(CASES / "bus_blocks.sp", tmp_path))
    blocks = busload.refresh(deck)
    assert [(block.line, block.stale) for block in blocks] == [(5, True), (9, True)]
    text = deck.read_text()
    assert busload.netlist(16, own={0}) in text
    assert busload.netlist(8, sections=4, lumped=False) in text
    assert text.endswith("adtally_bus_16_own0\n.end\n")

    assert not any(block.stale for block in busload.refresh(deck, check=True))
    assert not any(block.stale for block in busload.refresh(deck))
    assert deck.read_text() == text


def test_stale_block_is_reported_not_written(tmp_path, capsys):
    deck = Path(shutil.copy(CASES / "bus_blocks.sp", tmp_path))
    busload.refresh(deck)
    edited = deck.read_text().replace("XK FOOT", "XKEEP FOOT", 1)
    deck.write_text(edited)
    blocks = busload.refresh(deck, check=True)
    assert [block.line for block in blocks if block.stale] == [5]
    assert deck.read_text() == edited
    assert cli.main(["bus", "--check", str(deck)]) == 1
    assert f"{deck}:5" in capsys.readouterr().err


def test_begin_without_end_fails(tmp_path):
    deck = tmp_path / "open.sp"
    text = (CASES / "bus_blocks.sp").read_text()
    deck.write_text(text.replace("* end generated\n", "", 1))
    with pytest.raises(busload.BusError, match="open.sp:5: generated block has no"):
        busload.refresh(deck)
    assert deck.read_text() == text.replace("* end generated\n", "", 1)


def test_committed_bench_lines_are_current():
    decks = sorted((Path(__file__).parent.parent / "benches").glob("*.sp"))
    for deck in decks:
        blocks = busload.refresh(deck, check=True)
        print(f"{deck.name}: {len(blocks)} generated blocks")
        assert not [block.line for block in blocks if block.stale], deck.name
    assert sum(len(busload.refresh(deck, check=True)) for deck in decks) >= 2
