"""Dart-Stretch measurements"""
