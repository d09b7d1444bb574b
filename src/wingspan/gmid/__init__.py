"""gm/ID tables"""

from wingspan.gmid.table import LookupRangeError, Table, TableError, load, table_path

__all__ = ["LookupRangeError", "Table", "TableError", "load", "table_path"]
