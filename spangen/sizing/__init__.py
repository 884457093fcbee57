"""Sizing"""
