import os
import re
import subprocess
import sys

RESULTS = "build/flow/results/sky130hd/buscam_seq/base"
REPORTS = "build/flow/reports/sky130hd/buscam_seq/base"
LOGS = "build/flow/logs/sky130hd/buscam_seq/base"
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
# the flow's own corners, as in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class FlowError(Exception):
    """A tool's output is missing a figure the bench reads, or its figures disagree."""


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def readable(path):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        fail(f"missing or unreadable: {path}")
    return path


def corner_slack(corner, log_dir):
    env = dict(os.environ)
    env.update(
        FLOW_ODB=readable(f"{RESULTS}/6_final.odb"),
        FLOW_SPEF=readable(f"{RESULTS}/6_final.spef"),
        FLOW_LIB=readable(os.path.join(KIT_LIB, CORNERS[corner])),
        FLOW_SDC=readable("flow/buscam_seq.sdc"),
        SEQ_CORNER=corner,
    )
    run = subprocess.run(
        ["openroad", "-exit", "-no_init", "-threads", "1", "flow/corner_sta.tcl"],
        env=env, capture_output=True, text=True, timeout=600,
    )
    log = os.path.join(log_dir, f"sta_{corner}.log")
    with open(log, "w") as out:
        out.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout + run.stderr, re.M):
        fail(f"STA at {corner} failed, log in {log}")
    try:
        slack, pin = parse_slack(run.stdout, corner)
    except FlowError as error:
        fail(f"{error}, log in {log}")
    print(f"{corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns; "
          f"data inputs at the clk pin: setup {pin.get('setup', '?')} ns, hold {pin.get('hold', '?')} ns")
    return slack


def parse_slack(text, corner):
    """Worst setup and hold slack in ns, and the data inputs' setup and hold at the clk pin as printed,
    from corner_sta.tcl's output."""
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner_{kind}_slack (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {kind} slack at {corner}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is not a number: {found[0]}") from None
        # OpenSTA gives a huge figure when nothing is constrained
        if abs(value) > 1e-6:
            raise FlowError(f"{kind} slack at {corner} is {found[0]}: no constrained path")
        slack[kind] = value * 1e9
    pin = dict(re.findall(r"^corner_input_(hold|setup) (\S+)$", text, re.M))
    return slack, pin


def count_violations(drc, route_log):
    """(DRC violations, antenna net violations) from the router's DRC report and its log."""
    drc_count = len(re.findall(r"^\s*violation type:", drc, re.M))
    # the router's own count after its last iteration must agree with its report
    counted = re.findall(r"Number of violations = (\d+)", route_log)
    if not counted or int(counted[-1]) != drc_count:
        raise FlowError("the detailed router's log and DRC report disagree or hold no count")
    # check_antennas after the last routing pass
    antenna = re.findall(r"Found (\d+) net violations", route_log)
    if not antenna:
        raise FlowError("no antenna count in the detailed router's log")
    return drc_count, int(antenna[-1])


def route_violations():
    drc = open(readable(f"{REPORTS}/5_route_drc.rpt")).read()
    route_log = open(readable(f"{LOGS}/5_2_route.log")).read()
    try:
        drc_count, antenna = count_violations(drc, route_log)
    except FlowError as error:
        fail(str(error))
    print(f"route: {drc_count} DRC violations, {antenna} antenna net violations")
    return drc_count + antenna


def main():
    log_dir = os.environ.get("SIGNOFF_DIR")
    if not log_dir:
        fail("$SIGNOFF_DIR is not set: run as the flow command bench")
    os.makedirs(log_dir, exist_ok=True)
    # The bench reads the run that `make flow` leaves in build/flow rather than a run of its
    # own: the energy, sleep and wake benches simulate that run's netlist, so the slack
    # judged here belongs to the netlist they simulate. `make flow` first rebuilds a run
    # older than the RTL, the SDC or the flow settings, so a stale run is never judged.
    # LVS is skipped: the flow's `make lvs` fails as installed on this machine.
    with open(os.path.join(log_dir, "make_flow.log"), "w") as out:
        if subprocess.run(["make", "flow"], stdout=out, stderr=subprocess.STDOUT).returncode != 0:
            fail(f"make flow failed, log in {log_dir}/make_flow.log")
    slacks = [corner_slack(corner, log_dir) for corner in CORNERS]
    violations = route_violations()
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks):.3f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks):.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
