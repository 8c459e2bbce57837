from pathlib import Path

import pytest

from crossring_tvfit.grids import REFERENCE
from crossring_tvfit.pool import Pool
from crossring_tvfit.resimulate import SampleRow, resimulate
from crossring_tvfit.study.methods import run_methods
from crossring_tvfit.study.records import read_table
from crossring_tvfit.study.report import analyse
from crossring_tvfit.sweep import read_committed, read_qualification, read_records

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "results" / "frequencies.csv"
LIMIT = 1e-4


# the three rings run one after another, because each pytest worker holds one core, so the test takes about
# two minutes and is started first
@pytest.mark.long
def test_differential_reference_repeats_a_tt_simulation():
    table = read_table(RECORDS)
    triple = analyse(table).selection.triple
    reference = run_methods(table, triple, "selected").results["differential"].model.reference
    assert len(reference) == len(triple) == 3

    # second simulation of the reference point, cache and committed frequencies left out
    records = read_committed(RECORDS, read_records)
    qualification = read_committed(RECORDS.with_name("qualification.csv"), read_qualification)
    outcomes = resimulate(Pool(workers=1, use_cache=False, store=False),
                          [SampleRow(name, REFERENCE) for name in triple], records, qualification)

    problems = []
    for name, f0, outcome in zip(triple, reference, outcomes):
        assert outcome.row.candidate == name
        if outcome.fresh is None:
            problems.append(f"{name}: the tt simulation at {REFERENCE.label()} gave no frequency ({outcome.reason})")
            continue
        difference = (f0 - outcome.fresh) / outcome.fresh
        print(f"{name}: F0 {f0:.10e} Hz, tt simulation {outcome.fresh:.10e} Hz, difference {difference:+.3e}, "
              f"records {outcome.committed:.10e} Hz ({outcome.difference:+.3e}), {outcome.seconds:.0f} s")
        if not abs(difference) <= LIMIT:
            problems.append(f"{name}: F0 {f0:.10e} Hz differs from the tt simulation at {REFERENCE.label()}, "
                            f"{outcome.fresh:.10e} Hz, by {difference:+.3e} relative, more than {LIMIT:g}")
    assert not problems, "\n".join(problems)
