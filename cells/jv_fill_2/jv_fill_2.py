import sys

from javot.draw import Cell

cell = Cell("jv_fill_2", sites=2, kind="fill")
cell.well_labels()
cell.write(sys.argv[1])
