import subprocess

import pytest

from prism import repository


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def test_a_clean_tree_gives_the_short_hash_and_a_changed_one_says_so(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "file").write_text("one\n")
    git(tmp_path, "add", "file")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@invalid", "commit", "-qm", "first")
    clean = repository.commit(tmp_path)
    assert len(clean) >= 7 and " " not in clean
    (tmp_path / "file").write_text("two\n")
    assert repository.commit(tmp_path) == clean + " with uncommitted changes"


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(repository.RepositoryError):
        repository.commit(tmp_path)
