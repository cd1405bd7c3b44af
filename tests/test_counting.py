"""Counting sequence tests"""

from pathlib import Path
import shutil

import pytest

from adtally import counting
from adtally.counting import CountingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "block" / "adtally_slice.v", ROOT / "verilog" / "adtally_tbit_1.v"]
VDD = 1.2


def write_samples(path, sequence, counts, levels=None):
    # One row per sample time, as wrdata writes them: time and value for each output
    rows = []
    for index, sample in enumerate(sequence.samples):
        values = []
        for bit in range(counting.BITS):
            level = VDD if counts[index] >> bit & 1 else 0.0
            if levels and (index, bit) in levels:
                level = levels[index, bit]
            values += [f"{sample.time * 1e-12:.6e}", f"{level:.6e}"]
        rows.append(" " + " ".join(values))
    path.write_text("\n".join(rows) + "\n")
    return path


def expected(sequence):
    return [sample.expected for sample in sequence.samples]


def test_sequence_resets_at_all_ones():
    sequence = counting.stimulus()
    print("pulses", len(sequence.rises), "samples", len(sequence.samples))
    assert len(sequence.rises) == 264
    assert len(sequence.samples) == 266
    before = [sample for sample in sequence.samples if sample.pulses == 255]
    assert [sample.expected for sample in before] == [0b11111111, 0]
    assert sequence.samples[-1].expected == 9
    assert sequence.reset[0] > sequence.rises[254] + counting.PERIOD // 2
    assert sequence.reset[1] < sequence.rises[255]


def test_sequence_counting_down_resets_after_one_pulse():
    sequence = counting.stimulus("down")
    assert len(sequence.rises) == 10
    assert [sample.expected for sample in sequence.samples[:4]] == [0, 0b11111111, 0, 0b11111111]


def test_unknown_direction_fails():
    with pytest.raises(CountingError, match="up or down"):
        counting.stimulus("sideways")


def test_committed_deck_is_the_generated_one():
    assert (ROOT / counting.DECK).read_text() == counting.deck(counting.stimulus())


def test_levels_just_past_each_threshold(tmp_path):
    sequence = counting.stimulus()
    counts = expected(sequence)
    levels = {(1, 0): 0.9 * VDD + 1e-3, (2, 0): 0.9 * VDD - 1e-3,
              (3, 1): 0.1 * VDD - 1e-3, (4, 1): 0.1 * VDD + 1e-3}
    spice = counting.read_spice(write_samples(tmp_path / "s.txt", sequence, counts, levels),
                                sequence, VDD)
    assert spice[1] == counts[1] | 1
    assert spice[2] is None
    assert spice[3] == counts[3] & ~2
    assert spice[4] is None


@pytest.mark.parametrize("bit", [0, 7])
def test_one_wrong_bit_is_caught(tmp_path, bit):
    sequence = counting.stimulus()
    counts = expected(sequence)
    wrong = list(counts)
    wrong[100] ^= 1 << bit
    spice = counting.read_spice(write_samples(tmp_path / "s.txt", sequence, wrong),
                                sequence, VDD)
    against_icarus, against_count = counting.compare(spice, counts, sequence)
    assert against_icarus == [100]
    assert against_count == [100]


def test_icarus_unlike_the_count_is_caught():
    sequence = counting.stimulus()
    counts = expected(sequence)
    icarus = list(counts)
    icarus[-1] ^= 1 << 3
    against_icarus, against_count = counting.compare(counts, icarus, sequence)
    assert against_icarus == [len(counts) - 1]
    assert against_count == []


def test_missing_last_sample_fails(tmp_path):
    sequence = counting.stimulus()
    path = write_samples(tmp_path / "s.txt", sequence, expected(sequence))
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(CountingError, match="no sample at 1334.5 ns"):
        counting.read_spice(path, sequence, VDD)


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(CountingError, match="wrote no samples"):
        counting.read_spice(tmp_path / "none.txt", counting.stimulus(), VDD)


def test_garbled_ngspice_line_fails(tmp_path):
    sequence = counting.stimulus()
    path = write_samples(tmp_path / "s.txt", sequence, expected(sequence))
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(CountingError, match=":8: cannot read"):
        counting.read_spice(path, sequence, VDD)


def test_short_ngspice_line_fails(tmp_path):
    sequence = counting.stimulus()
    path = write_samples(tmp_path / "s.txt", sequence, expected(sequence))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(CountingError, match="expected 16 columns"):
        counting.read_spice(path, sequence, VDD)


def test_garbled_icarus_line_fails():
    sequence = counting.stimulus()
    text = "\n".join(f"sample {k} {sample.expected:08b}"
                     for k, sample in enumerate(sequence.samples))
    with pytest.raises(CountingError, match="cannot read the Icarus line"):
        counting.read_icarus(text.replace("sample 5 ", "sample 5 0"), sequence)


def test_missing_icarus_sample_fails():
    sequence = counting.stimulus()
    text = "\n".join(f"sample {k} {sample.expected:08b}"
                     for k, sample in enumerate(sequence.samples[:-1]))
    with pytest.raises(CountingError, match="no sample 265"):
        counting.read_icarus(text, sequence)


def test_unequal_lengths_fail():
    sequence = counting.stimulus()
    counts = expected(sequence)
    with pytest.raises(CountingError, match="265 ngspice samples"):
        counting.compare(counts[:-1], counts, sequence)


def test_icarus_models_count_up_and_reset(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog must be on PATH")
    sequence = counting.stimulus()
    icarus = counting.read_icarus(counting.run_icarus(sequence, tmp_path, SOURCES), sequence)
    print("Icarus samples", len(icarus))
    assert icarus == expected(sequence)


def test_icarus_with_bit5_clock_open_is_caught(tmp_path):
    # Deliberate test bug in a copy of the slice netlist: bit 5's CLK left open
    netlist = (ROOT / "block" / "adtally_slice.v").read_text()
    broken = netlist.replace(".CLK(q_n[4])", ".CLK()")
    assert broken != netlist
    (tmp_path / "adtally_slice.v").write_text(broken)
    sequence = counting.stimulus()
    icarus = counting.read_icarus(
        counting.run_icarus(sequence, tmp_path, [tmp_path / "adtally_slice.v", SOURCES[1]]),
        sequence)
    _, against_count = counting.compare(icarus, icarus, sequence)
    print("samples unlike the count", len(against_count))
    assert against_count
