"""GDS reading shared by the band step and the LEF writer."""

from pathlib import Path


def read_cell(gds, name, error):
    """Return (layout, cell) of cell 'name' in 'gds', raising 'error' with a clear message."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as reason:
        raise error(f"{gds}: KLayout cannot read it ({reason})") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{gds}: no cell {name}")
    return layout, cell
