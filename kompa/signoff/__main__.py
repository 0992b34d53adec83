"""python -m kompa.signoff {unmet, release} ...

unmet              reports/unmet.md from targets.toml and the committed reports (prints the list)
unmet --check      the same list into build/unmet.md (--out), printed, and compared with the committed
                   reports/unmet.md: one line and exit 2 when that one is stale (CI: make unmet-check)
release VERSION    CHANGELOG.md; refuses with one line while reports/unmet.md has a row

(The damage campaign, `make damage`, is test machinery: tests/damagekit.py.)"""
import argparse
import sys

from kompa.verify import run_main


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.signoff")
    ap.add_argument("what", choices=["unmet", "release"])
    ap.add_argument("version", nargs="?", default="")
    ap.add_argument("--check", action="store_true",
                    help="unmet: write the list under build/ and compare it with the committed reports/unmet.md")
    ap.add_argument("--out", default="", help="unmet --check: where the list goes (default build/unmet.md)")
    args = ap.parse_args(argv)

    def body():
        from kompa.signoff import unmet
        if args.what == "unmet":
            out = (args.out or unmet.BUILD_UNMET) if args.check else unmet.UNMET
            targets, rows = unmet.write(out=out)
            print(open(out).read(), end="")
            print(f"unmet: {len(rows)} of {len(targets)} figures not met -> {out}", flush=True)
            if args.check:
                unmet.compare(unmet.UNMET, out)
                print(f"unmet: {unmet.UNMET} is the list made now")
            return 0
        print(f"release: wrote {unmet.release(args.version)}")
        return 0
    return run_main("kompa.signoff", body)


if __name__ == "__main__":
    sys.exit(main())
