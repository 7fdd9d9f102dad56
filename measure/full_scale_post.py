import os

from measure import run_post
from measure.dc_post import sizing_report


def main():
    sizing_report(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    run_post(main, "full_scale_post")
