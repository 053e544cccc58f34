import hashlib
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ocflop import spice
from ocflop.spice import SpiceError

KEY = hashlib.sha256(b"deck").hexdigest()


# keyword lines

GOOD_LOG = """\
Circuit: * ocflop: dff DR-QR setup_rising rise_constraint at tt

No. of Data Rows : 514
m_tclk              =  1.010000e-09
REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.06200E-09
  STEP point=0 t=1.10000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=5.30201E-09
STEP point=0 t=9.00000E-11 ok=0 tcq=-1 qend=0.012 stop=5.28201E-09
RESULT point=0 status=1 pass=1.10000E-10 fail=9.00000E-11 widen=0 halve=0
OCFLOP_DONE
ngspice-45 done
"""


def test_parse_log_reads_keyword_lines_as_floats():
    lines = spice.parse_log(GOOD_LOG)

    assert [key for key, _ in lines] == ["REF", "STEP", "STEP", "RESULT"]
    assert lines[0] == ("REF", {"clock": 0.0, "rise": 2.4125e-10, "fall": 2.28e-10, "stop": 5.062e-09})
    assert lines[1] == ("STEP", {"point": 0.0, "t": 1.1e-10, "ok": 1.0, "tcq": 2.5e-10, "qend": 1.79,
                                 "stop": 5.30201e-09})
    assert lines[2][1]["tcq"] == -1.0
    assert all(isinstance(value, float) for _, fields in lines for value in fields.values())
    result = spice.Result(KEY, lines)
    assert result.records("RESULT") == [lines[3][1]]


def test_parse_log_abort_names_its_reason():
    log = GOOD_LOG.replace("OCFLOP_DONE\n", "OCFLOP_ABORT clock reference crossing missing\n")
    with pytest.raises(SpiceError, match="deck aborted: clock reference crossing missing"):
        spice.parse_log(log)


def test_parse_log_abort_wins_over_done():
    log = GOOD_LOG.replace("REF clock=0", "OCFLOP_ABORT measure qend missing\nREF clock=0")
    with pytest.raises(SpiceError, match="deck aborted: measure qend missing"):
        spice.parse_log(log)


def test_parse_log_abort_at_end_of_log():
    with pytest.raises(SpiceError, match="deck aborted"):
        spice.parse_log("STEP point=0 t=1e-10 ok=1 tcq=-1 qend=0\nOCFLOP_ABORT")


def test_parse_log_truncated_raises():
    log = GOOD_LOG.split("RESULT")[0]
    with pytest.raises(SpiceError, match="deck did not reach its end"):
        spice.parse_log(log)


@pytest.mark.parametrize("line, reason", [
    ("STEP point=0 t 1.1E-10 ok=1", "garbled STEP line"),
    ("RESULT point=0 status=1 pass=1.1E-10 fail=", "unparsed value in RESULT line"),
    ("STEP point=0 t=1.1E-10 ok=1 tcq=$&s_tcq qend=1.79", "unparsed value in STEP line"),
    ("VALUE pin=0 rise=-2.1E-15 fall=2.0E-15x", "unparsed value in VALUE line"),
])
def test_parse_log_garbled_line_raises(line, reason):
    log = GOOD_LOG.replace("OCFLOP_DONE", f"{line}\nOCFLOP_DONE")
    with pytest.raises(SpiceError, match=re.escape(reason)):
        spice.parse_log(log)


# ngspice 45 echoes an overflowed vector as INF and 0/0 as -NAN; float() takes both
@pytest.mark.parametrize("value", ["-NAN", "INF"])
def test_parse_log_non_finite_value_raises(value):
    log = GOOD_LOG.replace("tcq=2.50000E-10", f"tcq={value}")
    with pytest.raises(SpiceError):
        spice.parse_log(log)


# ngspice errors

MEASURE_MISSES = [
    "Error: measure  m_tq  when : out of interval",
    "Error: measure  m_tq  when(WHEN) : out of interval",
]

FATAL_LINES = [
    "Error: no such vector as v(qx).",
    "Error: measure  m_tq  when(WHEN) : no such vector as 'v(qx)'",
    'doAnalyses: TRAN:  Timestep too small; time = 2.03e-09, timestep = 1.25e-21: trouble with node "xdut.a1"',
    "Error: unknown subckt: xdut d clk q vdd_supply 0 nokit_dff",
    "Warning : voltage source vdata has non-increasing PWL time points.",
]


def log_with(*lines):
    return GOOD_LOG.replace("OCFLOP_DONE", "\n".join([*lines, "OCFLOP_DONE"]))


@pytest.mark.parametrize("line", MEASURE_MISSES)
def test_measure_miss_is_allowed(line):
    spice.check_errors(log_with(line), "deck", allowed=spice.MEASURE_MISS)


@pytest.mark.parametrize("line", MEASURE_MISSES)
def test_measure_miss_raises_without_the_allowance(line):
    with pytest.raises(SpiceError, match="out of interval"):
        spice.check_errors(log_with(line), "deck")


@pytest.mark.parametrize("line", FATAL_LINES)
@pytest.mark.parametrize("miss_first", [True, False])
def test_fatal_line_raises_next_to_a_measure_miss(line, miss_first):
    lines = [MEASURE_MISSES[1], line] if miss_first else [line, MEASURE_MISSES[1]]
    with pytest.raises(SpiceError, match=re.escape(f"ngspice error: {line.strip()}")):
        spice.check_errors(log_with(*lines), "deck", allowed=spice.MEASURE_MISS)


def test_clean_log_has_no_errors():
    spice.check_errors(GOOD_LOG, "deck", allowed=spice.MEASURE_MISS)


# result cache

LINES = [
    ("REF", {"clock": 0.0, "rise": 2.4125e-10, "fall": 2.28e-10, "stop": 5.062e-09}),
    ("STEP", {"point": 0.0, "t": 1.1e-10, "ok": 1.0, "tcq": -1.0, "qend": 1.79, "stop": 5.30201e-09}),
]


def test_cache_round_trip(tmp_path):
    cache = spice.Cache(tmp_path / "cache")
    assert cache.get(KEY) is None

    cache.put(KEY, LINES)
    assert cache.get(KEY) == LINES
    assert cache.path(KEY).parent.name == KEY[:2]


@pytest.mark.parametrize("text", ["", "{not json", "[]", '{"rows": []}', '{"lines": 5}',
                                  '{"lines": [["STEP"]]}', '{"lines": [["STEP", {}, 1]]}'])
def test_corrupt_cache_entry_names_its_file(tmp_path, text):
    cache = spice.Cache(tmp_path / "cache")
    path = cache.path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(f"corrupt cache entry {path}")):
        cache.get(KEY)


def test_failed_serialisation_leaves_no_entry(tmp_path, monkeypatch):
    cache = spice.Cache(tmp_path / "cache")

    def refuse(*args, **kwargs):
        raise RuntimeError("interrupted")

    monkeypatch.setattr(spice.json, "dumps", refuse)
    with pytest.raises(RuntimeError, match="interrupted"):
        cache.put(KEY, LINES)
    monkeypatch.undo()

    assert list((tmp_path / "cache").rglob("*.json")) == []
    assert cache.get(KEY) is None


def test_interrupted_write_keeps_the_old_entry(tmp_path, monkeypatch):
    cache = spice.Cache(tmp_path / "cache")
    cache.put(KEY, LINES[:1])
    original = Path.write_text

    def half_write(self, data, *args, **kwargs):
        original(self, data[: len(data) // 2], *args, **kwargs)
        raise OSError("disk full")

    monkeypatch.setattr(Path, "write_text", half_write)
    with pytest.raises(OSError, match="disk full"):
        cache.put(KEY, LINES)
    monkeypatch.undo()

    assert [path.name for path in (tmp_path / "cache").rglob("*.json")] == [f"{KEY}.json"]
    assert cache.get(KEY) == LINES[:1]


# deck hash

def stand_in_kit(model_files=(), spiceinit=None):
    return SimpleNamespace(model_files=list(model_files), spiceinit=spiceinit, env={})


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice_version", lambda: spice.NGSPICE_VERSION)
    netlist = tmp_path / "dff.spice"
    netlist.write_text(".subckt dff d clk q\nr1 d q 1k\n.ends\n")
    model = tmp_path / "models.lib"
    model.write_text(".model nch nmos level=1 vto=0.45\n")
    return netlist, model


def rewrite_keeping_size_and_time(path, old, new):
    # same length and the old mtime, so only the content can tell the files apart
    assert len(old) == len(new)
    stat = path.stat()
    path.write_text(path.read_text().replace(old, new))
    os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert path.stat().st_size == stat.st_size


def test_hash_is_stable(inputs):
    netlist, model = inputs
    first = spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist)
    second = spice.Deck("* deck\n.end\n", stand_in_kit([model]), Path(str(netlist)))
    assert first.hash == first.hash == second.hash
    assert re.fullmatch(r"[0-9a-f]{64}", first.hash)


def test_hash_follows_deck_text_and_spiceinit(inputs, tmp_path):
    netlist, model = inputs
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set ngbehavior=hsa\n")
    base = spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist).hash
    assert spice.Deck("* deck 2\n.end\n", stand_in_kit([model]), netlist).hash != base
    assert spice.Deck("* deck\n.end\n", stand_in_kit([model], spiceinit), netlist).hash != base


def test_hash_follows_netlist_content(inputs):
    netlist, model = inputs
    deck = spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist)
    before = deck.hash
    rewrite_keeping_size_and_time(netlist, "1k", "2k")
    assert spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist).hash != before


def test_hash_follows_model_content(inputs):
    netlist, model = inputs
    deck = spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist)
    before = deck.hash
    rewrite_keeping_size_and_time(model, "0.45", "0.47")
    assert spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist).hash != before


# measure protocol in ngspice

RC_NETLIST = """\
* rc stand-in cell
.subckt rcnet in out
r1 in out 1k
c1 out 0 1p
.ends
"""

# Two transients in one loop: the first lifts OUT past 0.5 V, the second stops at 0.2 V.
SENTINEL_BODY = """\
.param vfinal=1
vin in 0 pwl(0 0 1n 0 1.1n {vfinal})
xrc in out SUBCKT
.control
set num_threads=1
let s_tclk = 0
let s_tq = 0
foreach level 1 0.2
  alterparam vfinal = $level
  reset
  tran 10p 5n
  let m_tclk = -1
  meas tran m_tclk when v(in)=CLOCK rise=1
  let const.s_tclk = m_tclk
  if const.s_tclk < 0
    echo "OCFLOP_ABORT clock reference crossing missing"
    quit
  end
  let m_tq = -1
  meas tran m_tq when v(out)=0.5 rise=1
  let const.s_tq = m_tq
  echo "STEP level=$level tcq=$&s_tq"
  destroy all
end
echo "OCFLOP_DONE"
quit
.endc
.end
"""


@pytest.fixture
def ngspice():
    # no skip: a machine without ngspice 45 must fail these tests
    assert spice.ngspice_version() == spice.NGSPICE_VERSION


def rc_deck(tmp_path, clock="0.05", subckt="rcnet"):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(RC_NETLIST)
    body = SENTINEL_BODY.replace("CLOCK", clock).replace("SUBCKT", subckt)
    text = f"* ocflop: sentinel check\n.include {netlist}\n{body}"
    return spice.Deck(text, stand_in_kit(), netlist, name="sentinel")


@pytest.mark.spice
def test_missed_measure_reads_as_fail_not_stale(ngspice, tmp_path):
    deck = rc_deck(tmp_path)
    cache = spice.Cache(tmp_path / "cache")
    result = spice.run(deck, tmp_path / "run", cache)

    log = (tmp_path / "run" / "sentinel.log").read_text()
    assert "m_tq  when(WHEN) : out of interval" in log
    steps = result.records("STEP")
    assert [fields["level"] for fields in steps] == [1.0, 0.2]
    assert 1.5e-9 < steps[0]["tcq"] < 2.0e-9
    assert steps[1]["tcq"] == -1.0
    assert not result.cached

    again = spice.run(deck, tmp_path / "run", cache)
    assert again.cached
    assert again.lines == result.lines


@pytest.mark.spice
def test_missing_reference_aborts_the_run(ngspice, tmp_path):
    deck = rc_deck(tmp_path, clock="5")
    with pytest.raises(SpiceError, match="deck aborted: clock reference crossing missing"):
        spice.run(deck, tmp_path / "run")


@pytest.mark.spice
def test_rejected_deck_raises(ngspice, tmp_path):
    deck = rc_deck(tmp_path, subckt="nokit_rc")
    with pytest.raises(SpiceError, match="unknown subckt: xrc in out nokit_rc"):
        spice.run(deck, tmp_path / "run")



# ngspice 45 can fail the last step of a run at exactly its end time

GLITCH = ('doAnalyses: TRAN:  Timestep too small; time = 5.73e-09, timestep = 2.5e-24: '
          'trouble with node "vsupply#branch"\n')


def test_final_step_glitch_at_the_end_time_is_let_through():
    deck = "reset\ntran 2p 5.730000e-09\n"
    spice.check_errors(GLITCH, "deck", allowed=spice.MEASURE_MISS, stops=spice.tran_stops(deck))


@pytest.mark.parametrize("stop", ["5.740000e-09", "5.720000e-09"])
def test_timestep_too_small_before_or_after_the_end_time_fails(stop):
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.check_errors(GLITCH, "deck", allowed=spice.MEASURE_MISS,
                           stops=spice.tran_stops(f"tran 2p {stop}\n"))


def test_final_step_glitch_without_any_tran_fails():
    with pytest.raises(SpiceError):
        spice.check_errors(GLITCH, "deck", allowed=spice.MEASURE_MISS, stops=())


# search loops pick each transient's end as they run and echo it on the STEP and REF lines
@pytest.mark.parametrize("echo", [
    "STEP point=3 t=1.10000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=5.73000E-09",
    "REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.730000e-09",
])
def test_final_step_glitch_at_an_echoed_stop_is_let_through(echo):
    spice.check_errors(GLITCH + echo + "\n", "deck", allowed=spice.MEASURE_MISS)


@pytest.mark.parametrize("echo", [
    "STEP point=3 t=1.10000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=5.73001E-09",
    "REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.72999E-09",
    "STEP point=3 t=1.10000E-10 ok=1 tcq=2.50000E-10 qend=1.79 stop=$&s_stop",
    "STEP point=3 t=1.10000E-10 ok=1 tcq=2.50000E-10 qend=1.79",
    "RESULT point=3 status=1 pass=1.1E-10 fail=1.0E-10 widen=0 halve=5 stop=5.73000E-09",
    "m_tq = 5.73000E-09 stop=5.73000E-09",
])
def test_final_step_glitch_without_a_matching_echoed_stop_fails(echo):
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.check_errors(GLITCH + echo + "\n", "deck", allowed=spice.MEASURE_MISS)


def test_final_step_glitch_at_a_seven_digit_reference_stop_is_let_through():
    # ngspice prints the time with %g, six digits, while the reference line echoes the stop
    # that Python wrote into its tran line. sky130 ramps come in sixtieths of a ns, so its
    # reference runs end on seven digits like this one.
    glitch = GLITCH.replace("5.73e-09", "5.03333e-09")
    echo = "REF clock=0 rise=2.41250E-10 fall=2.28000E-10 stop=5.033333e-09\n"
    spice.check_errors(glitch + echo, "deck", allowed=spice.MEASURE_MISS,
                       stops=spice.tran_stops("tran 4.9991p 5.033333e-09\n"))


def test_hash_is_the_same_in_another_checkout(inputs, tmp_path):
    netlist, model = inputs
    other = tmp_path / "elsewhere"
    other.mkdir()
    for path in (netlist, model):
        (other / path.name).write_text(path.read_text())
    here = spice.Deck("* deck\n.end\n", stand_in_kit([model]), netlist).hash
    there = spice.Deck("* deck\n.end\n", stand_in_kit([other / model.name]), other / netlist.name).hash
    assert here == there
