import subprocess


def working_tree():
    """The short commit of the checkout, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    return f"{commit} with uncommitted changes" if status.stdout.strip() else commit
