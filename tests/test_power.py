"""Dynamic power: report_power (internal + switching + leakage) of the
pipeline block against an ngspice transient under the same stimulus, and
the internal_power groups in every cell."""
from liberty.parser import parse_liberty

from tests._summary import record


def test_internal_power_groups(characterised):
    _, data, _, merged = characterised
    lib = parse_liberty(merged.read_text())
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        groups = [ip for p in c.get_groups("pin") for ip in p.get_groups("internal_power")]
        d = data[name]
        ff = d.flipflop
        # a flip-flop: Q related to the clock (and to the clear, if any); the
        # clock's (and the clear's) pin power
        n_out = len(d.arcs) + (1 + (ff.clear_power is not None) if ff else 0)
        n_in = len(d.hidden) + (len(ff.input_power) if ff else 0)
        assert len(groups) == n_out + n_in, name


def test_dynamic_power_within_10_percent(characterised, executor, tmp_path):
    from lucor.correlate.dynpower import DYN_TOL, run_dynamic_power
    env, _, _, merged = characterised
    df = run_dynamic_power(env, [merged], tmp_path, executor)
    print(df.to_string())
    record("dynamic power (report_power vs transient)", df.err, "10%")
    assert len(df) >= 9 and df.err.abs().max() <= DYN_TOL


def test_reset_pipeline_power_within_10_percent(characterised, executor, tmp_path):
    """The clear's internal power where it applies: report_power of the reset
    pipeline (rstpipe4, lucor_dfrtp_1) with rst_n pulsing every 4 and 8
    cycles (each reset makes every Q fall through the clear arc) against
    its transient, with the same activities."""
    from lucor.correlate.dynpower import DYN_TOL, RESET_EVERY, run_reset_power
    env, _, _, merged = characterised
    df = run_reset_power(env, [merged], tmp_path, executor)
    print(df.to_string())
    record("reset pipeline power (report_power vs transient)", df.err, "10%")
    assert sorted(df.reset_every) == sorted(RESET_EVERY) and df.err.abs().max() <= DYN_TOL
