"""Markers of a KLayout DRC report database (.lyrdb)."""

import xml.etree.ElementTree as ElementTree

from .errors import MeasurementError, read_text


def report_items(path):
    """The report's root element and its marker items."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path} is not a KLayout report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError(f"{path} is not a KLayout report database")
    return root, items.findall("item")


def rule_markers(path, rule, top_cell):
    """(cell, shape) of each marker of one rule in a report on the given top cell. The rule must be
    among the report's categories, so that a deck that never ran it gives no empty list."""
    root, items = report_items(path)
    if root.findtext("top-cell") != top_cell:
        raise MeasurementError(f"{path} reports on {root.findtext('top-cell')!r}, not {top_cell!r}")
    rules = {category.findtext("name") for category in root.iterfind("categories/category")}
    if rule not in rules:
        raise MeasurementError(f"{path} has no rule {rule}")
    found = []
    for item in items:
        category = (item.findtext("category") or "").strip("'")
        if category not in rules:
            raise MeasurementError(f"{path} has a marker of no listed rule: {category!r}")
        if category == rule:
            cell, shapes = item.findtext("cell"), [value.text for value in item.iterfind("values/value")]
            if len(shapes) != 1 or not cell:
                raise MeasurementError(f"{path} has a {rule} marker without one cell and one shape")
            found.append((cell, shapes[0]))
    return found
