import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CITING = ["README.md", "doc/datasheet.md", "doc/failures.md"]


# a cited commit is a word of 7 to 40 lowercase hex digits with at least one digit and one letter
def cited(text):
    words = re.findall(r"\b[0-9a-f]{7,40}\b", text)
    return sorted({word for word in words if re.search(r"[0-9]", word) and re.search(r"[a-f]", word)})


def git(folder, *arguments):
    return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)


def problems(folder, hashes):
    if shutil.which("git") is None:
        return ["git is not installed"]
    if git(folder, "rev-parse", "--is-inside-work-tree").stdout.strip() != "true":
        return [f"{folder} is not inside a git work tree"]

    # Old versions of git echo the option instead of answering, so anything but false fails.
    if git(folder, "rev-parse", "--is-shallow-repository").stdout.strip() != "false":
        return ["the clone is shallow, so a missing commit cannot be told from a cut history"]

    return [f"commit {name} is not in the repository" for name in hashes
            if git(folder, "cat-file", "-e", f"{name}^{{commit}}").returncode]


@pytest.mark.parametrize("name", CITING)
def test_cited_commits_are_held(name):
    assert problems(ROOT, cited((ROOT / name).read_text())) == []


# the extraction

def test_citations_are_told_from_numbers_and_words():
    full = "0d3f1b2c4e5a6978877665544332211aabbccdd0"
    text = f"""
    Run A is the CI run of commit 76e9c4f (commit 2b7a905), and commits 925f856 and
    967d76a came after it. The full name is {full}.
    Leakage of 1e-15 A, a gain of 0.707, 100e3 and 3e6 samples, 1234567 points.
    We added a decade, and the deadbeef pattern, on ff_hot at 2B7A905.
    Too short: abc1234_x, 9a8b7c. Too long: {full}f.
    """
    assert cited(text) == sorted(["76e9c4f", "2b7a905", "925f856", "967d76a", full])


# the check on throw-away repositories

def make_repository(folder):
    folder.mkdir()
    (folder / "note.md").write_text("first\n")
    assert git(folder, "init", "-q").returncode == 0
    assert git(folder, "add", ".").returncode == 0
    done = git(folder, "-c", "user.name=test", "-c", "user.email=test@localhost", "-c", "commit.gpgsign=false",
               "commit", "-q", "-m", "first")
    assert done.returncode == 0, done.stderr
    return git(folder, "rev-parse", "HEAD").stdout.strip()


def test_a_held_commit_passes_and_a_made_up_one_fails(tmp_path):
    folder = tmp_path / "origin"
    head = make_repository(folder)
    made_up = ("1" if head[0] == "0" else "0") + head[1:]

    assert problems(folder, [head, head[:7]]) == []
    assert problems(folder, [head[:7], made_up[:7], made_up]) == [
        f"commit {made_up[:7]} is not in the repository", f"commit {made_up} is not in the repository"]


def test_a_shallow_clone_fails(tmp_path):
    head = make_repository(tmp_path / "origin")
    done = git(tmp_path, "clone", "-q", "--depth", "1", (tmp_path / "origin").as_uri(), "shallow")
    assert done.returncode == 0, done.stderr

    assert problems(tmp_path / "shallow", [head]) == [
        "the clone is shallow, so a missing commit cannot be told from a cut history"]


def test_outside_a_work_tree_fails(tmp_path, monkeypatch):
    folder = tmp_path / "plain"
    folder.mkdir()
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))

    assert problems(folder, ["76e9c4f"]) == [f"{folder} is not inside a git work tree"]


def test_without_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert problems(tmp_path, ["76e9c4f"]) == ["git is not installed"]
