# ----------------------------------------------------------------------------
# test_decks.py    generated whole-macro decks
# ----------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_decks  # noqa: E402


@pytest.mark.parametrize("name", ["sine", "sine_tight", "access", "power", "energy", "powerup", "cycle",
                                  "cycle_energy", "selftest"])
def test_committed_deck_matches_its_generator(name):
    made = {"sine": make_decks.sine(make_decks.samples()),
            "sine_tight": make_decks.sine(make_decks.samples(), tight=True), "access": make_decks.access(),
            "power": make_decks.power(make_decks.samples()), "energy": make_decks.energy(make_decks.samples()),
            "powerup": make_decks.powerup(), "cycle": make_decks.cycle(),
            "cycle_energy": make_decks.cycle(split=True), "selftest": make_decks.selftest()}[name]
    assert (ROOT / "benches" / f"{name}.sp").read_text() == "\n".join(made) + "\n"


def test_case_file_is_one_period():
    values = make_decks.samples()
    assert values[0] == 128 and values[8] == 255 and values[24] == 0


def test_garbled_case_fails(tmp_path):
    case = tmp_path / "case.txt"
    case.write_text("\n".join(["12"] * 31 + ["300"]))
    with pytest.raises(ValueError):
        make_decks.samples(case)
    case.write_text("\n".join(["12"] * 31))
    with pytest.raises(ValueError):
        make_decks.samples(case)


def test_expected_bits_follow_the_samples():
    deck = "\n".join(make_decks.sine([0x01] + [0] * 31))
    terms = re.search(r"^\.meas tran e0 param='(.*)'$", deck, re.M)[1].split(" + ")
    assert terms[0] == "(r0_0 > vdd/2 ? 0 : 1)"
    assert terms[1] == "(r0_1 > vdd/2 ? 1 : 0)"


def test_pwl_steps_once_per_change():
    text = make_decks.pwl([(10e-9, 1), (20e-9, 1), (30e-9, 0)])
    assert text == "0n {0*vdd} 10n {0*vdd} 10.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd}"


def test_refresh_moves_address_right_after_the_hold():
    host = make_decks.Host()
    host.refresh_edge(1e-6, 5)
    assert host.refresh == [(1e-6, 1)]
    assert [events[-1] for events in host.address] == [(1e-6 - 20e-9, 1), (1e-6 - 20e-9, 0), (1e-6 - 20e-9, 1), (1e-6 - 20e-9, 0)]
    host.refresh_edge(1.05e-6, 6)
    assert host.refresh[-1] == (1.05e-6, 0)
    assert [events[-1] for events in host.address] == [(1e-6 + 5e-9, 0), (1e-6 + 5e-9, 1), (1e-6 + 5e-9, 1), (1e-6 + 5e-9, 0)]


def test_time_points_cover_each_edge_at_one_nanosecond():
    lines = make_decks.time_points([100e-9, 120e-9], after=4e-9)
    corners = " ".join(line.split("pwl ", 1)[-1].lstrip("+ ") for line in lines if "step 0 pwl" in line or line.startswith("+"))
    times = [float(word[:-1]) for word in corners.split()[2::2]]
    assert times[0] == 99 and times[-1] == 124
    assert all(abs(later - earlier - 1.0) < 1e-9 for earlier, later in zip(times, times[1:]) if later < 110 or earlier > 110)
    assert not any(105 < time < 118 for time in times)


def test_host_edges_are_rising_clock_and_every_refresh_edge():
    host = make_decks.Host()
    host.cycle(400e-9)
    host.refresh_edge(450e-9, 3)
    host.refresh_edge(550e-9, 3)
    assert sorted(host.edges()) == [400e-9, 450e-9, 550e-9]


def test_selftest_samples_the_report_edges():
    # count 2: the report starts at edge 2 + 4 * 98 = 394, 400 ns + 39,400 ns, and row 15 comes first
    deck = "\n".join(make_decks.selftest())
    assert ".meas tran map15 find v(fail_out) at=39799n" in deck
    assert ".meas tran map0 find v(fail_out) at=41299n" in deck


def test_selftest_loads_the_count_and_drops_a_refresh_in_the_wait():
    deck = make_decks.selftest()
    line = {text.split()[0]: text for text in deck if text.startswith("v")}
    # test and we rise 40 ns before the first edge; we falls 5 ns after the second; test falls 10 ns
    # after the falling edge of report edge 17 (edge 411 at 41,500 ns)
    assert line["vtest"] == "vtest test_s 0 pwl 0n {0*vdd} 360n {0*vdd} 360.2n {1*vdd} 41560n {1*vdd} 41560.2n {0*vdd}"
    assert "505n {1*vdd} 505.2n {0*vdd}" in line["vwe"]
    # d1 carries bit 1 of the low byte (2) into the second edge, d0 stays low
    assert "405n {0*vdd} 405.2n {1*vdd}" in line["vd1"]
    assert line["vd0"] == "vd0 hd0 0 pwl 0n {0*vdd}"
    # round 0's wait is edges 34 and 35 (3,800 and 3,900 ns); both refresh edges fall inside it
    assert line["vref"] == "vref refresh_s 0 pwl 0n {0*vdd} 3850n {0*vdd} 3850.2n {1*vdd} 3950n {1*vdd} 3950.2n {0*vdd}"


def test_selftest_clears_its_registers_with_test_low_then_resets_the_pointer():
    deck = make_decks.selftest()
    line = {text.split()[0]: text for text in deck if text.startswith("v")}
    # one clock, 285 to 315 ns, between the two address_reset pulses and before test rises at 360 ns
    assert line["vclk"].startswith("vclk SRAM_clock_s 0 pwl 0n {0*vdd} 285n {0*vdd} 285.2n {1*vdd} 315n {1*vdd} 315.2n {0*vdd} 400n")
    assert line["vrst"] == ("vrst address_reset_s 0 pwl 0n {0*vdd} 250n {0*vdd} 250.2n {1*vdd} 280n {1*vdd} 280.2n {0*vdd} "
                            "320n {0*vdd} 320.2n {1*vdd} 350n {1*vdd} 350.2n {0*vdd}")


def test_selftest_labels_each_read_by_the_byte_under_the_pointer():
    deck = "\n".join(make_decks.selftest())
    # rising edge k reaches byte k mod 32: row 9 (bytes 18 and 19) is written at edges 18 and 19
    assert ".meas tran replica_written_v max v(xdut.wwr9) from=2199n to=2399n" in deck
    # round 0's reads shifted down start at edge 2 + 32 + 2 = 36 (4,000 ns), on byte 4
    assert ".meas tran rd0dn_4_0 find v(d0) at=4049n" in deck
    assert ".meas tran rd0dn_0_0 find v(d0) at=6849n" in deck


@pytest.mark.parametrize("name", ["power", "energy"])
def test_every_replica_is_preset_and_guarded(name):
    deck = "\n".join(getattr(make_decks, name)(make_decks.samples()))
    preset = set(re.findall(r"v\((xdut\.xarray\.[^)]+)\)=", deck))
    timing = set(make_decks.timing_replica_nodes())
    assert len(timing) == 32
    assert timing <= preset
    assert {f"xdut.xarray.xref_{row}_store" for row in range(16)} <= preset
    guarded = set(re.findall(r"^\.meas tran tp\d+ find v\(([^)]+)\)", deck, re.M))
    assert guarded == timing
    figure = "power_uw" if name == "power" else "read_energy_pj"
    assert re.search(rf"^\.meas tran {figure} param='.*\+ 0\*timing_preset'$", deck, re.M)


def test_timing_replica_names_follow_the_rows():
    nodes = make_decks.timing_replica_nodes()
    assert nodes[0] == "xdut.xarray.net_58_38_4_66"
    assert nodes[1] == "xdut.xarray.net_61_78_4_66"
    assert nodes[-1] == "xdut.xarray.net_61_78_59_85"


def test_tight_sine_differs_only_in_its_settings():
    loose = make_decks.sine(make_decks.samples())
    tight = make_decks.sine(make_decks.samples(), tight=True)
    changed = [(a, b) for a, b in zip(loose, tight) if a != b]
    assert len(loose) == len(tight)
    assert [b for _, b in changed][1:] == [".options klu bypass=0 reltol=1e-3", ".tran 0.1n 6800n 0 0.1n"]
