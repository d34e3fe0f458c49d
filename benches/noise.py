import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zebwire.sizing import noise  # noqa: E402


def setting(name):
    text = os.environ.get(name)
    if text is None:
        raise noise.NoiseError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise noise.NoiseError(f"{name} is '{text}', not a number") from None


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise noise.NoiseError("SIGNOFF_DIR is not set")
        names, rows = noise.read_raw(Path(folder) / "noise.raw")
        found = noise.figure(names, rows, setting("SIGNOFF_T0"), setting("SIGNOFF_RS"))
    except noise.NoiseError as error:
        print(f"noise: fail, {error}")
        return 1

    print(f"nf_max_db = {found['nf_max_db']:.6f}")
    print(f"nf_min_db = {found['nf_min_db']:.6f}")
    print(f"nf_worst_mhz = {found['frequency'] / 1e6:.6f}")
    for name, share in found["shares"].items():
        print(f"share_{name} = {share:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
