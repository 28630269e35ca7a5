"""Sizer family study"""


class StudyError(Exception):
    pass
