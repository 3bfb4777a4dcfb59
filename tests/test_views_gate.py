"""make views: slice findings against the pending rows."""

from collections import Counter

import pytest

from tools import views

D_ALL = "pins: no access D 46/46"
WE_ALL = "pins: no access WE 46/46"
OFF_METAL = "views: pin off metal"


def rows_from(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return views.pending_rows(path)


def test_rows_read_pins_and_counts(tmp_path):
    rows = rows_from(tmp_path, "# note\nplan:cell:other  not a layout row\n"
                               "plan:layout:cfg_latch_1 [pins: no access D WE 46/46, "
                               "views: pin off metal x1] why\n")
    assert rows == {"cfg_latch_1": Counter({D_ALL: 1, WE_ALL: 1, OFF_METAL: 1})}


def test_findings_equal_to_the_row_pass():
    assert views.unnamed({"cfg_latch_1": Counter({D_ALL: 1, WE_ALL: 1})},
                         {"cfg_latch_1": Counter({D_ALL: 1, WE_ALL: 1})}) == []


def test_one_finding_past_the_row_fails():
    problems = views.unnamed({"cfg_latch_1": Counter({OFF_METAL: 2})},
                             {"cfg_latch_1": Counter({OFF_METAL: 1})})
    assert problems == ["cfg_latch_1: 2 finding(s) views: pin off metal, and its pending row names 1"]


def test_row_naming_more_than_found_fails():
    problems = views.unnamed({"cfg_latch_1": Counter({OFF_METAL: 1})},
                             {"cfg_latch_1": Counter({OFF_METAL: 2})})
    assert problems == ["cfg_latch_1: its pending row names 2 views: pin off metal, and 1 are found; "
                        "update or remove the row"]


def test_other_pin_with_the_same_count_fails():
    # D reached and Q lost leaves one pin without access either way; the row names D.
    problems = views.unnamed({"cfg_latch_1": Counter({"pins: no access Q 46/46": 1})},
                             {"cfg_latch_1": Counter({D_ALL: 1})})
    assert problems == [
        "cfg_latch_1: its pending row names 1 pins: no access D 46/46, and 0 are found; "
        "update or remove the row",
        "cfg_latch_1: 1 finding(s) pins: no access Q 46/46, and its pending row names 0"]


def test_pin_missing_fewer_placements_fails():
    problems = views.unnamed({"cfg_latch_1": Counter({"pins: no access D 2/46": 1})},
                             {"cfg_latch_1": Counter({D_ALL: 1})})
    assert problems == [
        "cfg_latch_1: 1 finding(s) pins: no access D 2/46, and its pending row names 0",
        "cfg_latch_1: its pending row names 1 pins: no access D 46/46, and 0 are found; "
        "update or remove the row"]


def test_kind_missing_from_the_row_fails():
    problems = views.unnamed({"mux2_tg": Counter({D_ALL: 1, OFF_METAL: 1})},
                             {"mux2_tg": Counter({D_ALL: 1})})
    assert problems == ["mux2_tg: 1 finding(s) views: pin off metal, and its pending row names 0"]


def test_slice_without_row_fails_and_clean_slice_needs_none():
    problems = views.unnamed({"mux2_tg": Counter({D_ALL: 1}), "tap_1": Counter()}, {})
    assert problems == ["mux2_tg: 1 finding(s) pins: no access D 46/46, and its pending row names 0"]


def test_row_for_a_clean_or_unchecked_slice_fails():
    problems = views.unnamed({"tap_1": Counter()},
                             {"tap_1": Counter({OFF_METAL: 1}), "gone_1": Counter({OFF_METAL: 1})})
    assert problems == ["tap_1: its pending row names 1 views: pin off metal, and 0 are found; "
                        "update or remove the row",
                        "gone_1: a pending row names a slice that make views did not check"]


@pytest.mark.parametrize("text", [
    "plan:layout:cfg_latch_1 pins no access D 46/46\n",
    "plan:layout:cfg_latch_1 [pins: no access 4] why\n",
    "plan:layout:cfg_latch_1 [pins: no access x4] why\n",
    "plan:layout:cfg_latch_1 [pins: no access D] why\n",
    "plan:layout: [pins: no access D 46/46]\n",
    "plan:layout:cfg_latch_1 [views: size x1]\nplan:layout:cfg_latch_1 [views: size x1]\n",
])
def test_garbled_rows_are_refused(tmp_path, text):
    with pytest.raises(views.ViewsError, match="pending"):
        rows_from(tmp_path, text)


def test_missing_pending_file_is_refused(tmp_path):
    with pytest.raises(views.ViewsError, match="cannot read"):
        views.pending_rows(tmp_path / "nothing")


def record(blocked):
    return {"findings": [{"check": "pins", "kind": "no access", "message": "m"},
                         {"check": "views", "kind": "size", "message": "m"}],
            "pins": [{"pin": "A", "missing_um": {"N": [0.0], "FS": [0.0]}},
                     {"pin": "B", "missing_um": {"N": [], "FS": []}}],
            "tracks": {"met1_free": 2, "met1_tracks": 8,
                       "met2_blocked": [{"offset_um": 0.0, "blocked": count, "tracks": 5}
                                        for count in blocked]}}


@pytest.mark.parametrize("blocked, met2", [((3, 1, 2), "3 of 5 (1 to 3)"), ((1, 3, 2), "1 of 5 (1 to 3)"),
                                           ((2, 2), "2 of 5")])
def test_summary_spreads_met2_both_orders(blocked, met2):
    row = views.summary("cell", record(blocked))
    print(f"met2 {blocked}: {row['met2']}")
    assert row["met2"] == met2
    assert (row["pins"], row["without"], row["views"], row["met1"]) == (2, 1, 1, "2 of 8")
    # A misses one offset in each of two flips, out of len(blocked) offsets in each.
    tried = 2 * len(blocked)
    assert row["counts"] == Counter({f"pins: no access A 2/{tried}": 1, "views: size": 1})


def test_summary_refuses_findings_unlike_the_pins():
    broken = record((1, 2))
    broken["findings"].append({"check": "pins", "kind": "no access", "message": "m"})
    with pytest.raises(views.ViewsError, match="2 no-access findings and 1 pins without access"):
        views.summary("cell", broken)


def test_record_without_tracks_is_refused(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text('{"status": 0, "findings": [], "pins": []}')
    with pytest.raises(views.ViewsError, match="lacks its status, pins or tracks"):
        views.run(["true"], path)


def test_imsub_exit_2_is_refused(tmp_path):
    with pytest.raises(views.ViewsError, match="exited 2"):
        views.run(["sh", "-c", "exit 2"], tmp_path / "cell.json")
