dated.gds is a square of metal1 in a cell named top, written by Magic's `gds write` with its creation date set by `gds datestamp 1000` and its modification date left at the time of writing, for the date clearing of layout/extblock.py.
