# ==============================================================================
#  cli.py   argument parsing with one-line errors
# ==============================================================================

import argparse


class Parser(argparse.ArgumentParser):
    """Argument errors as one line naming the bad value, without the usage block."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")

    def parse_args(self, args=None, namespace=None):
        # Name an unknown option before argparse reports a missing argument instead.
        known = set(self._option_string_actions)
        for word in args or []:
            if not word.startswith("-"):
                if self._subparsers is not None:
                    break
                continue
            if word.split("=")[0] not in known:
                self.error(f"unknown option '{word}': the options are {', '.join(sorted(known))}")
        return super().parse_args(args, namespace)
