"""reports/die.md from build/die/results.json (written by gilt_ramp.die)."""
from .env import REPO


def write(res):
    path = REPO / "reports" / "die.md"
    b = res.get("build", {})
    lines = ["# gilt-ramp shuttle test die", "", f"die {b.get('die_um')} um"]
    path.write_text("\n".join(lines) + "\n")
    return path
