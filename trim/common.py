AMPLIFIERS = 4
MAX_CODE = 15


class TrimError(Exception):
    pass
