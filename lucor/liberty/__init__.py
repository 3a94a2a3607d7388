from .model import Group, Attr, write_liberty_file  # noqa: F401
