"""Cold-start bench of the bias references"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cold_start.sp"
CONFIG = ROOT / "signoff" / "mazvote.toml"
BLOCKS = ["tia", "postamp", "offset_loop", "sampler", "sampler_ms", "threshold_dac", "voter",
          "clock_buffer", "divider2", "demux2", "cml_to_cmos", "bias"]
CELLS = ["tia", "postamp", "offset_loop", "sampler", "threshold_dac", "voter", "clock_buffer",
         "divider2", "demux2", "cml_to_cmos", "bias"]
LIMIT_PCT = 2.0


def joined(text):
    return text.replace("\n+", " ")


def control(text):
    return joined(text).split("\n.control\n", 1)[1]


def netlist(text):
    return joined(text).split("\n.control\n", 1)[0]


def sections(text):
    """{block number: lines} of the deck's alone sections, nested latch states included."""
    found, number, depth = {}, None, 0
    for line in netlist(text).split("\n"):
        opened = re.match(r"\.if \(alone == 0 \|\| alone == (\d+)\)", line)
        if opened:
            number, depth = int(opened[1]), 1
            found[number] = []
            continue
        if number is None:
            continue
        if line.startswith(".if"):
            depth += 1
        elif line.startswith(".endif"):
            depth -= 1
            if depth == 0:
                number = None
                continue
        found[number].append(line)
    return found


def word_list(text, name):
    return re.search(rf"set {name} = \((.*?)\)", control(text))[1].split()


def numbers(text, name):
    return [float(value.replace("p", "e-12").replace("n", "e-9").replace("u", "e-6"))
            for value in re.search(rf"compose {name} values ([^\n]+)", control(text))[1].split()]


# Deck structure

def cell_of(line):
    return re.split(r"\s+\w+=", line)[0].split()[-1]


def test_every_block_is_listed_and_instantiated():
    text = DECK.read_text()
    assert word_list(text, "blocks") == BLOCKS
    cells = {cell_of(line) for lines in sections(text).values() for line in lines if line.startswith("x")}
    for block in BLOCKS:
        assert block in cells, f"{block} is not instantiated"


def test_device_lists_agree():
    text = DECK.read_text()
    devices = word_list(text, "devices")
    counts = numbers(text, "counts")
    powers = [int(value) for value in numbers(text, "powers")]
    found = sections(text)
    assert len(counts) == len(BLOCKS)
    assert sum(counts) == len(devices) == len(powers)
    assert sorted(found) == list(range(1, max(powers) + 1))
    assert len(numbers(text, "stops")) == len(found)
    assert len(numbers(text, "steps")) == len(found)
    for device, power in zip(devices, powers):
        instance = re.match(r"@[qn]\.(x\w+)\.", device)[1]
        assert any(line.split()[0] == instance for line in found[power]), f"{device} is not in section {power}"


def test_every_source_ramps_from_zero():
    for number, lines in sections(DECK.read_text()).items():
        sources = [line for line in lines if line[:1] in "vi"]
        assert sources, f"section {number} has no sources"
        for line in sources:
            assert re.search(r" dc \S+ pwl\(0 0 \{ramp\} ", line), f"section {number}: {line}"


def test_every_bias_pin_is_fed_from_an_ideal_source():
    for number, lines in sections(DECK.read_text()).items():
        feeds = [line.split()[2] for line in lines if re.match(r"i\w+ vcc_\w+ b_\w+ dc", line)]
        assert len(feeds) == 1, f"section {number} feeds {feeds}"
        block = [line for line in lines if line.startswith("x")][0]
        assert feeds[0] in block.split(), f"section {number}: {feeds[0]} is not a pin of {cell_of(block)}"
        assert any(re.match(rf"r\w+ vcc_\w+ {feeds[0]} 1g$", line) for line in lines), f"section {number}"


def test_run_settings():
    steps = control(DECK.read_text())
    assert "set num_threads=1" in steps
    assert re.search(r"^\s*tran .* uic$", steps, re.M)
    assert re.search(r"^\s*op$", steps, re.M)
    assert "print worst_error_pct" in steps


def test_signoff_runs_the_deck_at_every_corner():
    config = tomllib.loads(CONFIG.read_text())
    bench = [entry for entry in config["bench"] if entry["name"] == "cold_start"]
    assert len(bench) == 1
    assert bench[0]["deck"] == "benches/cold_start.sp"
    assert sorted(bench[0]["cell"]) == sorted(CELLS)
    row = [entry for entry in config["spec"] if entry["name"] == "bias_cold_start"]
    assert len(row) == 1
    assert row[0]["figure"] == "cold_start.worst_error_pct"
    assert row[0]["max"] == LIMIT_PCT
    assert "corners" not in row[0]


# Planted fault

def run_first_block(folder, text):
    """Run the deck at typical for its first block (the TIA) alone and return the log."""
    text = text.replace("while block <= vecmax(powers)", "while block <= 1")
    header = subprocess.run(["bash", str(ROOT / "benches" / "corner_header.sh"), "typical"],
                            capture_output=True, text=True, check=True).stdout
    cells = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    deck = folder / "deck.sp"
    deck.write_text(f"* cold start, first block\n{header}{cells}\n{text.split(chr(10), 1)[1]}")
    result = subprocess.run(["bash", str(ROOT / "benches" / "spice_run.sh"), str(folder), str(deck)],
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    return float(values[-1]) if values else None


@pytest.mark.parametrize("planted", [False, True])
def test_missing_bias_source_fails(tmp_path, planted):
    text = DECK.read_text()
    if planted:
        text, removed = re.subn(r"(?m)^itia .*\n", "", text)
        assert removed == 1
    print(f"running the TIA's cold start, bias source {'removed' if planted else 'in place'}", file=sys.stderr)
    log = run_first_block(tmp_path, text)
    value = figure(log, "tia_error_pct")
    if planted:
        assert value is None or value > LIMIT_PCT
        assert "Error: a reference current of tia could not be read" in log
    else:
        assert value is not None and value < LIMIT_PCT, log[-3000:]
        assert 0 < figure(log, "cpu_s") < 600
