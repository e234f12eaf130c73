"""One reader of a GDS cell for the gates that judge geometry read from GDS (template
conformance, signoff/conform/; the HVTP gate, signoff/hvtp/): a missing, empty or unreadable
file, or a file without the cell, raises the gate's own error, never a pass."""
import pathlib


def read_cell(path, name, error):
    """(layout, cell) of cell `name` in the GDS at `path`; raises error(message) otherwise."""
    import klayout.db as db
    p = pathlib.Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise error(f"GDS {path}: missing or empty")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as err:  # klayout raises RuntimeError on an unreadable stream
        raise error(f"GDS {path}: cannot read: {err}")
    c = ly.cell(name)
    if c is None:
        raise error(f"GDS {path}: no cell {name}")
    return ly, c
