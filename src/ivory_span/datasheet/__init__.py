from .figures import Figures, figures, percent, worst
from .inputs import DatasheetError, read_reference, read_signoff, read_summary
from .page import write_page
from .sheet import Sheet, gather, read_corner
