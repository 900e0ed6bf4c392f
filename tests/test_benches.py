"""Structural checks on the circuit files and testbench decks."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = sorted((ROOT / "spice").glob("*.spice"))
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name to the lines of its body."""
    bodies = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            bodies[name].append(line)
    return bodies


def dut_instance(path):
    """The one instance of golar_channel or golar_core in a deck, as its words."""
    instances = [line.split() for line in logical_lines(path.read_text())
                 if re.match(r"^X\S*\s.*\bgolar_(channel|core)$", line, re.I)]
    assert len(instances) == 1, f"{path.name}: expected one golar_channel or golar_core instance"
    return instances[0]


# The adapt row and the drawn core's own gain row are taken on the core alone; every other
# bench judges the whole channel.
CORE_DECKS = {"adapt.sp", "gain_core.sp"}
# A drawn detector block's own row is taken on that block alone.
BLOCK_DECKS = {"latches_sequence.sp": "golar_latches", "comparators_trip.sp": "golar_comparators"}
CHANNEL_DECKS = [deck for deck in DECKS if deck.name not in BLOCK_DECKS]
RECEPTOR_DECKS = {"bandwidth.sp", "function.sp", "gain.sp", "noise.sp", "overshoot.sp",
                  "range.sp", "stability.sp", "startup.sp", "supply.sp"}


CELLS = set().union(*(subcircuits(path.read_text()) for path in SPICE))


def test_the_core_and_its_blocks_are_known():
    assert {"golar_core", "golar_feedback", "golar_amplifier", "golar_divider", "golar_bias", "golar_follower",
            "golar_comparators", "golar_latches", "golar_channel"} <= CELLS


def test_the_channel_joins_core_comparators_and_latches():
    body = subcircuits((ROOT / "spice/golar_channel.spice").read_text())["golar_channel"]
    used = [line.split()[-1].lower() for line in body if line.split()[0][0].lower() == "x"]
    assert sorted(used) == ["golar_comparators", "golar_core", "golar_latches"]


@pytest.mark.parametrize("path", CHANNEL_DECKS, ids=lambda path: path.name)
def test_every_bench_but_adapt_judges_the_whole_channel(path):
    cell = dut_instance(path)[-1].lower()
    assert cell == ("golar_core" if path.name in CORE_DECKS else "golar_channel")


@pytest.mark.parametrize("name", sorted(BLOCK_DECKS))
def test_block_benches_instantiate_their_block_once(name):
    path = ROOT / "benches" / name
    instances = [line.split() for line in logical_lines(path.read_text()) if line.split()[0][0].lower() == "x"]
    cells = [words[-1].lower() for words in instances if words[-1].lower().startswith("golar_")]
    assert cells == [BLOCK_DECKS[name]]


# Receptor rows are judged with the detector attached and idle: adapt low, on and off loaded.
@pytest.mark.parametrize("path", sorted(ROOT / "benches" / name for name in RECEPTOR_DECKS), ids=lambda path: path.name)
def test_receptor_benches_hold_adapt_low(path):
    words = dut_instance(path)
    assert words[6] == "0"
    loads = {tuple(line.split()[1:3]) for line in logical_lines(path.read_text()) if line.split()[0].lower().startswith("c")}
    assert {("on", "0"), ("off", "0")} <= loads


# A bench that carried its own copy of the core or of a block would not see the drawn layout.
@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp*")), ids=lambda path: path.name)
def test_no_bench_defines_the_core_or_a_block(path):
    for name, body in subcircuits(path.read_text()).items():
        assert name not in CELLS, f"{path.name} defines {name}"
        for line in body:
            words = line.split()
            if words[0][0].lower() == "x":
                used = {word.lower() for word in words[1:] if "=" not in word}
                assert not used & CELLS, f"{path.name}: subcircuit {name} instantiates {used & CELLS}"


# Slow mode is entered only by the decks written for it. slow_toggle drives the input from a
# source of its own, and every other deck ties it to vss.
SLOW_DECKS = {"adapt_pulse_slow.sp", "events_slow.sp", "flicker_depth_slow.sp", "flicker_slow.sp",
              "memory_curve_slow.sp", "ramp_limit_slow.sp", "slow_bandwidth.sp", "threshold_slow.sp"}
SLOW_DRIVEN_DECKS = {"slow_toggle.sp"}


def slow_net(path):
    """The net on the slow port of the deck's golar_channel or golar_core."""
    words = dut_instance(path)
    return words[7] if words[-1].lower() == "golar_channel" else words[10]


@pytest.mark.parametrize("path", [deck for deck in CHANNEL_DECKS if deck.name not in SLOW_DECKS | SLOW_DRIVEN_DECKS],
                         ids=lambda path: path.name)
def test_default_benches_tie_slow_low(path):
    assert slow_net(path) == "0"


@pytest.mark.parametrize("path", sorted(ROOT / "benches" / name for name in SLOW_DECKS), ids=lambda path: path.name)
def test_slow_benches_tie_slow_high(path):
    assert slow_net(path) == "vdd"


def test_slow_toggle_drives_slow_through_a_resistor():
    path = ROOT / "benches/slow_toggle.sp"
    assert slow_net(path) == "slow"
    lines = [line.split() for line in logical_lines(path.read_text())]
    resistors = [words for words in lines if words[0].lower().startswith("r") and "slow" in words[1:3]]
    assert len(resistors) == 1


@pytest.mark.parametrize("path", [deck for deck in CHANNEL_DECKS if deck.name != "stability.sp"], ids=lambda path: path.name)
def test_benches_join_pd_and_pd_amp(path):
    ports = dut_instance(path)[1:-1]
    assert len(ports) == 10
    assert ports[3] == ports[4] == "pd"


def test_stability_probe_sits_between_pd_and_pd_amp():
    path = ROOT / "benches/stability.sp"
    assert dut_instance(path)[4:6] == ["pd", "pd_amp"]
    lines = [line.split() for line in logical_lines(path.read_text())]
    sources = {words[0].lower(): words[1:3] for words in lines if words[0].lower() in ("vtian", "itian")}
    assert sources == {"vtian": ["pd_amp", "pd"], "itian": ["0", "pd"]}
    photodiode = [words for words in lines if words[-1] == "golar_photodiode"]
    assert len(photodiode) == 1 and photodiode[0][1] == "pd"


@pytest.mark.parametrize("path", SPICE, ids=lambda path: path.name)
def test_every_mos_has_junction_geometry(path):
    for line in path.read_text().splitlines():
        if re.match(r"^X\S*\s.*sky130_fd_pr__[np]fet", line, re.IGNORECASE):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=\S+", line), f"{path.name}: no {key} in {line}"


@pytest.mark.parametrize("path", SPICE + DECKS, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    for line in path.read_text().splitlines():
        if re.match(r"^X\S*\s.*\bgolar_\w+", line, re.IGNORECASE):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_decks_run_one_thread_with_low_gmin(path):
    text = path.read_text()
    assert re.search(r"^\s*set num_threads=1\s*$", text, re.MULTILINE)
    assert re.search(r"^\.option gmin=1e-15\s*$", text, re.MULTILINE)
    assert text.startswith("* GOLAR ")


# The latch nodes hold about 1 fC, under ngspice's default chgtol, so a deck without the
# tighter tolerance can leave a latch at its balance point or flip it inside one step.
@pytest.mark.parametrize("path", [deck for deck in DECKS if deck.name not in CORE_DECKS
                                  and BLOCK_DECKS.get(deck.name) != "golar_comparators"], ids=lambda path: path.name)
def test_channel_decks_count_the_latch_charge(path):
    assert re.search(r"^\.option chgtol=1e-17\s*$", path.read_text(), re.MULTILINE)



# The expansive elements and the adapt switch sit in a well of their own. A vf diffusion in a
# well on vo forward-biases on every darkening, and at 70 C that forgets it within tens of ms.
def test_no_vf_diffusion_sits_in_a_driven_well():
    body = subcircuits((ROOT / "spice/golar_divider.spice").read_text())["golar_divider"]
    pfets = [line.split() for line in body if "pfet" in line.lower()]
    on_vf = [words for words in pfets if "vf" in (words[1], words[3])]
    assert len(on_vf) == 3
    assert {words[4] for words in on_vf} == {"well"}
    ports = [line for line in logical_lines((ROOT / "spice/golar_divider.spice").read_text())
             if line.lower().startswith(".subckt")][0].split()
    assert "well" in ports and "vo" in ports
