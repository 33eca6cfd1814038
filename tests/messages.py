import re


def naming(parameter):
    """A pattern for a message that names the parameter as a whole word."""
    return rf"(^|\s){re.escape(parameter)}(\s|$)"
