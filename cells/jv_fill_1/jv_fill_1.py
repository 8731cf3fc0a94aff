import sys

from javot.draw import Cell

cell = Cell("jv_fill_1", sites=1, kind="fill")
cell.well_labels()
cell.write(sys.argv[1])
