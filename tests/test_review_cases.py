from crossring_tvfit import charlib
from crossring_tvfit.cells import cell
from crossring_tvfit.corners import parse_corner
from crossring_tvfit.libheader import kit_liberty_path, read_header
from crossring_tvfit.pool import Pool


def test_every_side_state_of_a21oi_b1_gets_its_own_arc(tmp_path):
    spec = cell("a21oi_1")
    arcs = [arc for arc in charlib.arcs_of(spec) if arc.pin == "B1"]
    assert sorted(arc.when for arc in arcs) == ["!A1&!A2", "!A1&A2", "A1&!A2"]

    # one conditional arc would leave the other states untimed, so their delays must differ
    thresholds = charlib.Thresholds.from_header(read_header(kit_liberty_path()))
    corner = parse_corner("tt_025C_1v80")
    jobs = [charlib.transient_job(f"b1_{arc.label}", spec, arc, corner, [charlib.Stimulus(50e-12, 5e-15)],
                                  thresholds, 100e-15) for arc in arcs]
    entries = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True).run(jobs)
    rise = [charlib.measure_job(entries[job.name], job, thresholds)[0]["cell_rise"] for job in jobs]
    assert max(rise) > 1.2 * min(rise)
