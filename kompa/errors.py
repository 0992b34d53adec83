"""One error type for problems a user can fix; the CLI prints it as one line."""


class KompaError(Exception):
    pass
