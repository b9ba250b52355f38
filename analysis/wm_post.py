"""Post script of the wm bench (benches/wm.sp): reads what the deck wrote in $SIGNOFF_DIR
and prints the bench's figures as 'name = number':

  wm1_mv, wm0_mv, write_margin_mv (= min of the two), hold_snm_mv, write1_ns,
  and hold_snm_q0_mv, hold_snm_q1_mv (the two lobes), tpw_ns (the pulse simulated),
  g1_gap_ns (WWL below 10% to G1 above 10%, shortest over the writes of 0).

Exits non-zero, after printing what it could, when a record or curve is missing or cannot
be read, when a sweep did not bracket its boundary to 2 mV, or when the write of 1 at
VDDB never brought QB below 0.1 VDD (write1_ns undefined): a figure that cannot be
computed is never printed as a number.
Usage: python3 analysis/wm_post.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import margins  # noqa: E402


def _read(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise margins.MarginError(f"{name} missing in {folder}: the deck did not finish")
    with open(path) as fh:
        return fh.readlines()


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wm_post: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    errors = []
    try:
        rec = margins.read_records(_read(folder, "wm_records.txt"))
    except margins.MarginError as exc:
        print(f"wm_post: {exc}", file=sys.stderr)
        return 1
    if not rec["done"]:
        errors.append("the deck did not reach its end (no wm_deck_done)")
    vdd, vddb = rec["vdd"], rec["vddb"]
    if "tpw_ns" in rec:
        print(f"tpw_ns = {rec['tpw_ns']:.4g}")
    # the footer's return after the word line, which the macro's own must not exceed
    gap = rec.get("g1_gap_ns")
    if gap is None or not 0 < gap < 1e3:
        errors.append("g1_gap_ns: no write of 0 gave both WWL's fall and G1's return")
    else:
        print(f"g1_gap_ns = {gap:.3f}")

    wm = {}
    for name, fn in (("wm1_mv", margins.wm1_mv), ("wm0_mv", margins.wm0_mv)):
        try:
            mv, exact = fn(rec)
            wm[name] = mv
            print(f"{name} = {mv:.1f}")
            if not exact:
                print(f"wm_note: {name} is a bound: the write never succeeded in the range tried")
        except margins.MarginError as exc:
            errors.append(f"{name}: {exc}")
    if len(wm) == 2:
        print(f"write_margin_mv = {min(wm.values()):.1f}")

    try:
        qa = margins.read_columns(_read(folder, "wm_qinv.txt"))
        qb = margins.read_columns(_read(folder, "wm_qbinv.txt"))
        snm, lobe0, lobe1 = margins.hold_snm_mv(qa[0], qa[1], qb[0], qb[1], vdd)
        print(f"hold_snm_mv = {snm:.1f}")
        print(f"hold_snm_q0_mv = {lobe0:.1f}")
        print(f"hold_snm_q1_mv = {lobe1:.1f}")
    except (margins.MarginError, IndexError) as exc:
        errors.append(f"hold_snm_mv: {exc}")

    try:
        w = margins.read_columns(_read(folder, "wm_write1.txt"))
        t1 = margins.write1_ns(w[0], w[1], w[3], vdd, vddb)
        if t1 is None:
            errors.append("write1_ns: QB never fell below 0.1 VDD in the write of 1 at VDDB")
        else:
            print(f"write1_ns = {t1:.3f}")
    except (margins.MarginError, IndexError) as exc:
        errors.append(f"write1_ns: {exc}")

    for e in errors:
        print(f"wm_post: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
