"""The name of the run a plot comes from, printed in its title."""
from __future__ import annotations

import os
from pathlib import Path

ENV = "PAM4TX_RUN_NAME"


def run_name(workdir: Path | str | None = None) -> str:
    """$PAM4TX_RUN_NAME, else the run folder, else 'by hand'."""
    name = os.environ.get(ENV, "").strip()
    if name:
        return name
    if workdir is not None:
        return f"run folder {Path(workdir)}"
    return "by hand"
