import argparse
import sys
from .errors import UvdropError


def _catalogue(args):
    from .cells import Catalogue

    return Catalogue(args.catalogue)


def _corners(names):
    from .corners import CORNERS, corner

    return [corner(name) for name in names] if names else list(CORNERS.values())


def command_kit(args):
    from .kit import build_kit

    build_kit(_catalogue(args), args.flavour, _corners(args.corner), args.out)


def command_arcs(args):
    from .arcs import cell_arcs, timing_groups

    catalogue = _catalogue(args)
    cells = [catalogue.cell(name) for name in args.cell] if args.cell else list(catalogue.cells.values())
    for cell in cells:
        for arc in cell_arcs(cell):
            print(f"{cell.name} {arc.name} {arc.sense} when={arc.when!r} sdf_cond={arc.sdf_cond!r}")
        if args.groups:
            for group in timing_groups(cell):
                kind = f"when {group.when!r}" if group.conditional else f"unconditional over {len(group.arcs)} states"
                print(f"  group {group.related} to {group.output} {group.sense} {kind}")


def command_jobs(args):
    from .make import write_jobs

    write_jobs(_catalogue(args), args.flavour, args.cell, _corners(args.corner), args.out, args.library_root)


def command_characterise(args):
    from .characterise import characterise_arc

    path, data = characterise_arc(_catalogue(args), args.flavour, args.corner, args.cell, args.arc)
    print(
        f"{data['cell']} {data['arc']} {data['corner']}: {data['points']} points on "
        f"{len(data['index_1'])}x{len(data['index_2'])}, {data['simulated_points']} simulated, "
        f"{data['cached_points']} from cache, {data['wall_seconds']:.1f} s"
    )


def command_pins(args):
    from .pins import characterise_pins

    characterise_pins(_catalogue(args), args.flavour, args.corner, args.cell)


def command_liberty(args):
    from .liberty import write_fragment

    write_fragment(_catalogue(args), args.flavour, args.corner, args.cell)


def command_merge(args):
    from .liberty import merge

    print(merge(_catalogue(args), args.flavour, args.corner, args.cell, args.out))


def command_progress(args):
    from .make import progress

    print(progress(args.jobs, args.flavour, args.corner, args.cell, args.arc))


def command_summary(args):
    from .summary import sample_report

    sample_report(
        args.listing,
        args.signoff,
        args.command,
        args.commit,
        args.ci_log,
        args.ci_commit,
        args.out,
        args.before,
        args.before_run,
        args.study,
    )


def command_pending(args):
    from .pending import check

    for key, reason in check(args.path):
        print(f"{key}  {reason}")


def command_clean_run(args):
    from .spice import clean_runs

    removed, kept = clean_runs(args.root)
    print(f"removed {len(removed)} run folders under {args.root}, kept {len(kept)} that running jobs hold")


def command_con_sweep(args):
    from .conload import con_sweep

    command = f"uvdrop con-sweep --flavour {args.flavour} " + " ".join(f"--corner {name}" for name in args.corner)
    if args.jobs != 1:
        command += f" --jobs {args.jobs}"
    for result in con_sweep(_catalogue(args), args.flavour, args.corner, args.jobs, command):
        print(
            f"{result['corner']}: {len(result['rows'])} rows, CON loads {', '.join(f'{load:.3g}' for load in result['con_loads_ff'])} fF, "
            f"{result['points_run']} points simulated, {result['points_cached']} from cache"
        )


def command_step_study(args):
    from . import stepstudy

    if args.action == "run":
        path, data = stepstudy.study_run(
            _catalogue(args), args.catalogue, args.policy, args.corner, args.cell, args.arc, args.jobs, args.flavour
        )
        print(
            f"{args.policy} {args.cell} {args.arc} {args.corner}: {data['points']} points, "
            f"{data['ngspice_cpu_seconds']:.1f} s ngspice CPU, worst {stepstudy.describe_worst(data['worst'])}, "
            f"{'holds' if data['passed'] else 'FAILS'} ({path})"
        )
    elif args.action == "fine":
        from .arcs import find_arc
        from .kit import corner_cell

        description, cell = corner_cell(_catalogue(args), args.flavour, args.corner, args.cell)
        index = description["cells"][cell.name]["index"][find_arc(cell, args.arc).output]
        points = [(slew, load) for slew in index["slew"] for load in index["load"]]
        _, seconds = stepstudy.fine_reference(args.catalogue, args.flavour, args.corner, args.cell, args.arc, points, args.jobs)
        print(f"fine reference of {len(points)} grid points of {args.cell} {args.arc} {args.corner}: {seconds:.1f} s")
    elif args.action == "startup":
        for row in stepstudy.startup(_catalogue(args), args.flavour):
            print(f"{row['corner']} {row['cell']}: load only {row['load_only']:.3f} s, one transient {row['one_transient']:.3f} s")
    else:
        print(stepstudy.report(args.policy_list or list(stepstudy.POLICIES), args.chosen, args.out, args.summary))


def cell_step(steps, name, help, handler):
    step = steps.add_parser(name, help=help)
    step.add_argument("--flavour", default="R")
    step.add_argument("--corner", required=True)
    step.add_argument("--cell", required=True)
    step.set_defaults(handler=handler)
    return step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvdrop", description="ASAP7 characterisation at supply-droop corners")
    parser.add_argument("--catalogue", default="cells.toml", help="cell catalogue (default cells.toml)")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("kit", help="convert the kit netlists and describe the corners")
    step.add_argument("--flavour", default="R")
    step.add_argument("--corner", action="append", help="corner name (default: all nine)")
    step.add_argument("--out", default="build/kit")
    step.set_defaults(handler=command_kit)

    step = steps.add_parser("arcs", help="list the arcs derived from each cell's function")
    step.add_argument("--cell", action="append")
    step.add_argument("--groups", action="store_true", help="also list the Liberty timing groups")
    step.set_defaults(handler=command_arcs)

    step = steps.add_parser("jobs", help="write the make rules of every arc and corner")
    step.add_argument("--flavour", default="R")
    step.add_argument("--cell", action="append", required=True)
    step.add_argument("--corner", action="append", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--library-root", required=True)
    step.set_defaults(handler=command_jobs)

    step = cell_step(steps, "characterise", "simulate and refine the tables of one arc", command_characterise)
    step.add_argument("--arc", required=True)
    cell_step(steps, "pins", "measure pin capacitance and leakage of one cell", command_pins)
    cell_step(steps, "liberty", "write the Liberty fragment of one cell and corner", command_liberty)

    step = steps.add_parser("merge", help="merge the fragments of one corner into its library")
    step.add_argument("--flavour", default="R")
    step.add_argument("--corner", required=True)
    step.add_argument("--cell", action="append", help="cells to merge (default: the catalogue less its omissions)")
    step.add_argument("--out", default="build/lib")
    step.set_defaults(handler=command_merge)

    step = steps.add_parser("progress", help="print one line of progress after an arc job")
    step.add_argument("--jobs", required=True, help="file listing the arc results of the run")
    step.add_argument("--flavour", default="R")
    step.add_argument("--corner", required=True)
    step.add_argument("--cell", required=True)
    step.add_argument("--arc", required=True)
    step.set_defaults(handler=command_progress)

    step = steps.add_parser("summary", help="write the short report of a characterisation run")
    step.add_argument("--listing", required=True, help="the arc results of the run, as written by 'uvdrop jobs'")
    step.add_argument("--signoff", required=True, help="signoff's report.json of the run")
    step.add_argument("--command", required=True, help="the command that made the run")
    step.add_argument("--commit", required=True, help="the commit that the run was made at")
    step.add_argument("--ci-log", help="the output of a finished .ci/run, with its step markers")
    step.add_argument("--ci-commit", help="the commit that .ci/run ran on")
    step.add_argument("--before", help="the arc results of an earlier run, laid out as build/arcs")
    step.add_argument("--before-run", help="words that name the earlier run: its command, commit and date")
    step.add_argument("--study", help="the section written by 'uvdrop step-study report'")
    step.add_argument("--out", required=True)
    step.set_defaults(handler=command_summary)

    step = steps.add_parser("pending", help="print the pending list and fail on a row of an accuracy check")
    step.add_argument("path", nargs="?", default="signoff/pending")
    step.set_defaults(handler=command_pending)

    step = steps.add_parser("clean-run", help="delete the run folders that no running job holds")
    step.add_argument("--root", default="build/run")
    step.set_defaults(handler=command_clean_run)

    step = steps.add_parser("con-sweep", help="sweep the CON load of FAx1's arcs to SN against the table's condition")
    step.add_argument("--flavour", default="R")
    step.add_argument("--corner", action="append", required=True)
    step.add_argument("--jobs", type=int, default=1, help="worker processes, each running one ngspice at a time")
    step.set_defaults(handler=command_con_sweep)

    step = steps.add_parser("step-study", help="study the step policy against a 0.1 ps reference")
    actions = step.add_subparsers(dest="action", required=True)
    for action, text in (("run", "one whole arc under a policy, compared with the fine run"),
                         ("fine", "the fine reference at the kit grid of one arc, to fill its cache")):
        sub = actions.add_parser(action, help=text)
        sub.add_argument("--flavour", default="R")
        sub.add_argument("--corner", required=True)
        sub.add_argument("--cell", required=True)
        sub.add_argument("--arc", required=True)
        sub.add_argument("--jobs", type=int, default=1, help="worker processes of the fine reference")
        if action == "run":
            sub.add_argument("--policy", required=True)
    sub = actions.add_parser("startup", help="measure the CPU of one ngspice process start")
    sub.add_argument("--flavour", default="R")
    sub = actions.add_parser("report", help="write the study's markdown section and summary JSON")
    sub.add_argument("--policy", dest="policy_list", action="append", help="policies to report (default: all)")
    sub.add_argument("--chosen", required=True, help="the policy that ArcSimulator now implements")
    sub.add_argument("--out", default="build/study/step_study.md")
    sub.add_argument("--summary", default="build/study/summary.json")
    step.set_defaults(handler=command_step_study)

    args = parser.parse_args(argv)
    try:
        if isinstance(getattr(args, "corner", None), str):
            from .corners import corner

            corner(args.corner)
        args.handler(args)
    except UvdropError as error:
        print(f"uvdrop {args.step}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
