"""Tests of the characterisation's process layout (model/characterise/run.py, layout): every part runs
once, the PI part from the start in a worker of its own at 3 jobs, and never more ngspice runs
at once than the jobs given."""

import pytest

from model import characterise as ch


def runs_at_once(plan, parts):
    """The most ngspice runs at once under a plan: the first workers beside the DC table's
    threads, then the first and later workers beside this process's own parts."""
    here = [p for p in parts if not any(p in g for g in plan["first"] + plan["after_tx"])]
    before = len(plan["first"]) + plan["tx_threads"]
    after = len(plan["first"]) + len(plan["after_tx"]) + (1 if here else 0)
    return max(before, after)


@pytest.mark.parametrize("jobs", [1, 2, 3])
@pytest.mark.parametrize("parts", [ch.PARTS, ("tx", "pi", "slicer"), ("pi", "ladder"), ("step", "ctle"),
                                   ("kick",), ("pi", "kick")])
def test_each_part_once_and_no_more_runs_than_jobs(jobs, parts):
    plan = ch.layout(parts, jobs)
    grouped = [p for g in plan["first"] + plan["after_tx"] for p in g]
    assert len(grouped) == len(set(grouped)) and set(grouped) <= set(parts)
    assert all(p in ch.SIDE_PARTS for p in grouped)       # no worker runs a part that needs the DC table
    # (the kick part takes the DC table's levels, which a worker started after the table is given)
    assert "kick" not in [p for g in plan["first"] for p in g]
    assert runs_at_once(plan, parts) <= jobs


def test_three_jobs_start_the_pi_part_alone_and_the_rest_after_the_dc_table():
    plan = ch.layout(ch.PARTS, 3)
    assert plan["first"] == [("pi",)]
    assert plan["after_tx"] == [("ladder", "slicer", "vsel", "ctle", "kick")]
    assert plan["tx_threads"] == 2
    # two jobs: the layout of before (the ctle part with the DC table)
    assert ch.layout(ch.PARTS, 2) == {"first": [("pi", "ladder", "slicer", "vsel")], "after_tx": [],
                                      "tx_threads": 1}
    assert ch.layout(ch.PARTS, 1) == {"first": [], "after_tx": [], "tx_threads": 1}


@pytest.mark.parametrize("jobs", [0, 4, -1])
def test_jobs_out_of_range_fail(jobs):
    with pytest.raises(ch.CharacteriseError):
        ch.layout(ch.PARTS, jobs)
