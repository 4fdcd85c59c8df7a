from pathlib import Path

from sanquil.spice import Corner, Run, channel_deck


def corner():
    return Corner(name="tt", vdd=1.8, temp=27, header=Path("/models/header.spice"),
                  netlist=Path("/cells/cells.spice"), folder=Path("/tmp"))


def test_run_parameters_follow_the_bench_defaults():
    # channel.inc sets defaults; the run's own values must come later to win
    deck = channel_deck(corner(), Run(name="probe", cs_source="Vcs cs_ff 0 dc 25.7", stop=1e-6,
                                      code=24, pd_release=2e-6))
    include = deck.index("channel.inc")
    assert deck.index(".param code=24 pd_release=2e-06") > include


def test_supply_and_temperature_override_the_corner():
    deck = channel_deck(corner(), Run(name="probe", cs_source="Vcs cs_ff 0 dc 25.7", stop=1e-6,
                                      vdd=1.62, temp=-40))
    assert deck.index(".temp -40") > deck.index("header.spice")
    assert ".param vdd=1.62" in deck
    assert ".param vdd=1.8" not in deck


def test_models_and_cells_come_first():
    deck = channel_deck(corner(), Run(name="probe", cs_source="Vcs cs_ff 0 dc 25.7", stop=1e-6))
    lines = deck.splitlines()
    assert lines[0].startswith("Sanquil probe")
    assert lines[1] == ".include /models/header.spice"
    assert lines[2] == ".include /cells/cells.spice"
    assert "$ROOT" not in deck
