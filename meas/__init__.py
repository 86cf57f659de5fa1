"""AGOLF measurement code; each function raises MeasError rather than return a number from bad data."""


class MeasError(ValueError):
    """A measurement the data cannot give."""


from .wave import read_wrdata  # noqa: E402  (needs MeasError above)
from .tones import tone, dbv  # noqa: E402
from .iip3 import iip3_dbv  # noqa: E402
from .cutoff import gain_db_at, cutoff_hz  # noqa: E402
from .search import tester_search  # noqa: E402

__all__ = ["MeasError", "read_wrdata", "tone", "dbv", "iip3_dbv",
           "gain_db_at", "cutoff_hz", "tester_search"]
