from .blocks import post
