# GDS output through klayout.db and the kit's SG13_dev PCells

from __future__ import annotations

import contextlib
import ctypes
import os
import sys
import tempfile
from collections.abc import Iterator
from pathlib import Path

from diequad import kit as kitmod
from diequad.ppf.geometry import Drawing

LAYERS = {
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25


@contextlib.contextmanager
def kit_output_to_stderr() -> Iterator[None]:
    """Send what the kit's PCell code prints to stderr, so that stdout keeps the tables or the JSON alone."""
    # Flush both buffers first, so what was printed before stays on stdout
    sys.stdout.flush()
    libc = ctypes.CDLL(None)
    libc.fflush(None)

    # Move fd 1 as well as sys.stdout, because klayout's Logger writes from C++
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        with contextlib.redirect_stdout(sys.stderr):
            yield
    finally:
        # Flush the C buffer before fd 1 is put back. A pipe's buffer is emptied
        # only at exit, when fd 1 is stdout again, so an unflushed warning would
        # land after the JSON.
        sys.stderr.flush()
        libc.fflush(None)
        os.dup2(saved, 1)
        os.close(saved)


def load_pcells(kit: kitmod.Kit) -> None:
    for path in kit.klayout_python:
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # Load the library with a temporary folder of its own. It writes each module
    # that has #ifdef lines to <tmp>/<module>_pre.py and deletes it after the
    # import, so builds that run at once in one temporary folder break each other.
    shared = tempfile.tempdir
    try:
        with kit_output_to_stderr(), tempfile.TemporaryDirectory(prefix="diequad-pcells-") as private:
            tempfile.tempdir = private
            import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise kitmod.KitError(f"the SG13_dev PCell library did not load from {kit.klayout_python[0]}: {error}") from error
    finally:
        tempfile.tempdir = shared


def write_gds(drawing: Drawing, cell_name: str, path: Path, kit: kitmod.Kit) -> None:
    import klayout.db as db

    load_pcells(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)

    # Own shapes, merged per layer
    regions: dict[str, db.Region] = {}
    for layer, box in drawing.shapes:
        b = box.snapped()
        regions.setdefault(layer, db.Region()).insert(db.Box(round(b.x0 * 1000), round(b.y0 * 1000), round(b.x1 * 1000), round(b.y1 * 1000)))
    for layer, region in regions.items():
        number, datatype = LAYERS[layer]
        top.shapes(layout.layer(number, datatype)).insert(region.merged())

    # PCell instances
    cells: dict[tuple[str, tuple[tuple[str, str], ...]], int] = {}
    for device in drawing.devices:
        key = (device.kind, device.params)
        if key not in cells:
            with kit_output_to_stderr():
                cell = layout.create_cell(device.kind, "SG13_dev", dict(device.params))
            if cell is None:
                raise kitmod.KitError(f"PCell {device.kind} is missing from SG13_dev")
            cells[key] = cell.cell_index()
        x, y = kitmod.snap(device.x), kitmod.snap(device.y)
        top.insert(db.CellInstArray(cells[key], db.Trans(round(x * 1000), round(y * 1000))))

    # Pin labels
    for label in drawing.labels:
        number, _ = LAYERS[label.layer]
        text = db.Text(label.text, db.Trans(round(kitmod.snap(label.x) * 1000), round(kitmod.snap(label.y) * 1000)))
        top.shapes(layout.layer(number, LABEL_DATATYPE)).insert(text)

    # Write through a partial file
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name("partial-" + path.name)
    try:
        with kit_output_to_stderr():
            layout.write(str(partial))
        partial.replace(path)
    except (RuntimeError, OSError) as error:
        if partial.is_file():
            partial.unlink()
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error).removesuffix(" in Layout.write")
        raise OSError(f"cannot write {path}: {reason}") from error
