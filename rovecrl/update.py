"""`make update`: the one way committed views, reports and UNMET.md change.

Copies the fresh build (build/views, build/reports, build/UNMET.md) over the
committed files and says which ones changed. CI never runs it; CI holds the
committed files against the fresh build instead.
"""
import shutil
import sys

from . import kit

PAIRS = [(kit.FRESH_VIEWS, kit.VIEWS), (kit.FRESH_REPORTS, kit.REPORTS)]
UNMET = (kit.BUILD / "UNMET.md", kit.ROOT / "UNMET.md")


def main():
    changed, removed = [], []
    files = []
    for src_dir, dst_dir in PAIRS:
        if not src_dir.is_dir():
            sys.exit(f"update: {src_dir} missing: run `make` first")
        fresh = {p.name for p in src_dir.iterdir() if p.is_file()}
        files += [(src_dir / n, dst_dir / n) for n in sorted(fresh)]
        removed += [p for p in sorted(dst_dir.iterdir()) if p.is_file() and p.name not in fresh]
    files.append(UNMET)
    for src, dst in files:
        if not dst.is_file() or dst.read_bytes() != src.read_bytes():
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)
            changed.append(dst)
    for p in removed:
        p.unlink()
    for p in changed:
        print(f"update: rewrote {p.relative_to(kit.ROOT)}")
    for p in removed:
        print(f"update: removed {p.relative_to(kit.ROOT)} (the build no longer makes it)")
    if not changed and not removed:
        print("update: every committed file already equals the fresh build")


if __name__ == "__main__":
    main()
