"""Errors from the tools we run, with the tail of their log."""

LOG_LINES = 40


class ToolError(Exception):
    tool = "tool"

    def __init__(self, message: str, log: str = ""):
        self.message = message
        self.log = log
        text = message
        if log.strip():
            tail = "\n".join(log.rstrip().splitlines()[-LOG_LINES:])
            text = f"{message}\n--- {self.tool} log ---\n{tail}"
        super().__init__(text)
